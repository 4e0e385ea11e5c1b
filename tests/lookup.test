# ==============================================================================
#  lookup.test   Table interpolation, peaks and inverse lookups
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

set cases [file join $root tests cases lookup]
set work  [file join $root build tests lookup]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc use {name} {
    set ::munvik::tables::folder [file join $::cases $name]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * max(abs($expected), 1e-300)}
}

proc between {value first second} {
    expr {$value >= min($first, $second) && $value <= max($first, $second)}
}

# A figure held within limits reads "ok"; otherwise the figure itself is
# returned so that a failure shows what the tables gave.
proc within {name value low high} {
    if {$value >= $low && $value <= $high} {
        return ok
    }
    return "$name $value outside $low to $high"
}

# Rows of a table file as lists of numbers, without the two header lines
proc stored_rows {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lmap line [lrange $lines 2 end] {
        split $line \t
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Sign changes of gm/ID less the wanted value along a curve
proc crossings {points wanted} {
    set count 0
    set previous 0
    foreach point $points {
        set side [expr {[lindex $point 1] > $wanted ? 1
                        : [lindex $point 1] < $wanted ? -1 : 0}]
        if {$side != 0} {
            if {$previous != 0 && $side != $previous} {
                incr count
            }
            set previous $side
        }
    }
    return $count
}

proc grid_value {column vgs vds vsb {length 0.15}} {
    ::munvik::lookup::value nfet_01v8 $length tt_27 $column $vgs $vds $vsb
}

# ------------------------------------------------------------------------------
#  Interpolation
# ------------------------------------------------------------------------------

test lookup-grid-point {a grid point gives the stored row exactly} -setup {
    use grid
} -body {
    set path [file join $cases grid nfet_01v8 tt_27 L0.15.tsv]
    set mismatches {}
    foreach stored [stored_rows $path] {
        lassign $stored vgs vds vsb
        set row [::munvik::lookup::row nfet_01v8 0.15 tt_27 $vgs $vds $vsb]
        foreach column $::munvik::tables::columns value $stored {
            if {[dict get $row $column] != $value} {
                lappend mismatches "$column at $vgs $vds $vsb"
            }
        }
    }
    list [llength [stored_rows $path]] $mismatches [grid_value id_w 0.5 1.0 0.2]
} -result {12 {} 9.68e-6}

test lookup-between-gates {between two gate values the linear value} -setup {
    use grid
} -body {
    set value [grid_value gm_id 0.75 0.5 0]
    list [between $value 24 9] [near $value 16.5]
} -result {1 1}

test lookup-between-gates-quarter {a quarter of the way along the gate cell} -setup {
    use grid
} -body {
    set value [grid_value gm_id 0.125 1.0 0.2]
    list [between $value 29 24] [near $value [expr {29 + 0.25 * (24 - 29)}]]
} -result {1 1}

test lookup-between-drains {between two drain values the linear value} -setup {
    use grid
} -body {
    set value [grid_value id_w 0.5 0.75 0]
    list [between $value 1.155e-5 1.21e-5] [near $value 1.1825e-5]
} -result {1 1}

test lookup-between-bodies {between two body values the linear value} -setup {
    use grid
} -body {
    set value [grid_value gmb_gm 1.0 1.0 0.1]
    list [between $value 0.21 0.214] [near $value 0.212]
} -result {1 1}

test lookup-cell-centre {the centre of a cell is the mean of its eight corners} -setup {
    use grid
} -body {
    set sum 0.0
    foreach vgs {0 0.5} {
        foreach vds {0.5 1.0} {
            foreach vsb {0 0.2} {
                set sum [expr {$sum + [grid_value ft $vgs $vds $vsb]}]
            }
        }
    }
    near [grid_value ft 0.25 0.75 0.1] [expr {$sum / 8}]
} -result 1

test lookup-between-lengths {between two table lengths the linear value} -setup {
    use grid
} -body {
    set short [grid_value gm_id 0.25 0.75 0.1 0.15]
    set long  [grid_value gm_id 0.25 0.75 0.1 0.18]
    set value [grid_value gm_id 0.25 0.75 0.1 0.165]
    set fraction [expr {(0.165 - 0.15) / (0.18 - 0.15)}]
    list $short $long [between $value $short $long] \
        [near $value [expr {$short + $fraction * ($long - $short)}]]
} -result {26.5 33.125 1 1}

test lookup-column-unknown {an unknown column fails} -setup {
    use grid
} -body {
    grid_value gm_over_id 0.5 0.5 0
} -returnCodes error -match glob -result {no column named 'gm_over_id'*}

# Each end of each axis, just inside and just past
foreach {name request message} {
    vgs-low     {0.15 -0.01 0.5 0}  {vgs -0.01 V is outside the table *, 0 to 1.0 V}
    vgs-high    {0.15 1.01 0.5 0}   {vgs 1.01 V is outside the table *, 0 to 1.0 V}
    vds-low     {0.15 0.5 0.49 0}   {vds 0.49 V is outside the table *, 0.5 to 1.0 V}
    vds-high    {0.15 0.5 1.01 0}   {vds 1.01 V is outside the table *, 0.5 to 1.0 V}
    vsb-low     {0.15 0.5 0.5 -0.01} {vsb -0.01 V is outside the table *, 0 to 0.2 V}
    vsb-high    {0.15 0.5 0.5 0.21} {vsb 0.21 V is outside the table *, 0 to 0.2 V}
    length-low  {0.14 0.5 0.5 0}    {length 0.14 um is outside the tables, 0.15 to 2.0 um}
    length-high {2.01 0.5 0.5 0}    {length 2.01 um is outside the tables, 0.15 to 2.0 um}
} {
    test lookup-outside-$name "a request past the $name end fails" -setup {
        use grid
    } -body {
        lassign $request length vgs vds vsb
        grid_value id_w $vgs $vds $vsb $length
    } -returnCodes error -match glob -result $message
}

test lookup-axis-ends {the ends of each axis are inside the table} -setup {
    use grid
} -body {
    list [grid_value gm_id 0 0.5 0] [grid_value gm_id 1.0 1.0 0.2]
} -result {29.0 9.0}

test lookup-not-a-number {a gate voltage that is not a number fails} -setup {
    use grid
} -body {
    grid_value gm_id 0.5V 0.5 0
} -returnCodes error -result {vgs '0.5V' is not a number}

# ------------------------------------------------------------------------------
#  Peaks and inverse lookups
# ------------------------------------------------------------------------------
# The tt_27 curve has a maximum of 24 at VGS 0.1 V and another of 17 at
# 0.5 V. The ss_125 curve rises steadily as VGS falls and drops below the
# floor under 0.4 V.

test lookup-peak-upper-branch {of two maxima the one on the upper branch} -setup {
    use peaks
} -body {
    ::munvik::lookup::peak pfet_01v8 0.15 tt_27 0.5 0
} -result {gm_id 17.0 vgs 0.5}

test lookup-peak-between-drains {the peak at a drain value between the grid} -setup {
    use peaks
} -body {
    ::munvik::lookup::peak pfet_01v8 0.15 tt_27 0.75 0.1
} -result {gm_id 17.0 vgs 0.5}

test lookup-peak-floor {a steadily rising curve peaks at the floor} -setup {
    use peaks
} -body {
    set peak [::munvik::lookup::peak pfet_01v8 0.15 ss_125 0.5 0]
    set vgs [dict get $peak vgs]
    set at_peak [::munvik::lookup::value pfet_01v8 0.15 ss_125 id_w $vgs 0.5 0]
    set below   [::munvik::lookup::value pfet_01v8 0.15 ss_125 id_w 0.3 0.5 0]
    set floor $::munvik::lookup::floor
    list $peak [expr {$vgs > 0}] [expr {$at_peak >= $floor}] [expr {$below < $floor}]
} -result {{gm_id 21.0 vgs 0.4} 1 1 1}

test lookup-floor-refuses {a value between the floor's and the bottom's fails} -setup {
    use peaks
} -body {
    ::munvik::lookup::inverse pfet_01v8 0.15 ss_125 23 0.5 0
} -returnCodes error -match glob -result {wanted gm/ID 23 is above the peak 21.0 *}

test lookup-inverse-three-crossings {of three crossings the one above the peak} -setup {
    use peaks
} -body {
    set points [::munvik::lookup::curve pfet_01v8 0.15 tt_27 0.5 0]
    set row [::munvik::lookup::inverse pfet_01v8 0.15 tt_27 16.5 0.5 0]
    list [crossings $points 16.5] [near [dict get $row vgs] 0.525] \
        [near [dict get $row gm_id] 16.5] [dict keys $row]
} -result {3 1 1 {vgs vds vsb id_w gm_id gm_gds ft gmb_gm cgg_w cgd_w cdb_w}}

test lookup-inverse-at-peak {the peak value itself gives the peak's VGS} -setup {
    use peaks
} -body {
    dict get [::munvik::lookup::inverse pfet_01v8 0.15 tt_27 17 0.5 0] vgs
} -result 0.5

test lookup-inverse-below-peak {just below the peak succeeds} -setup {
    use peaks
} -body {
    set vgs [dict get [::munvik::lookup::inverse pfet_01v8 0.15 tt_27 16.99 0.5 0] vgs]
    list [expr {$vgs > 0.5 && $vgs < 0.6}] [near $vgs 0.5005]
} -result {1 1}

test lookup-inverse-above-peak {just above the peak fails with both values} -setup {
    use peaks
} -body {
    ::munvik::lookup::inverse pfet_01v8 0.15 tt_27 17.01 0.5 0
} -returnCodes error -result {wanted gm/ID 17.01 is above the peak 17.0 1/V at\
    VGS 0.5 V of pfet_01v8, L 0.15 um, tt_27, VDS 0.5 V, VSB 0 V}

test lookup-inverse-at-top {the value at the top of the sweep succeeds} -setup {
    use peaks
} -body {
    dict get [::munvik::lookup::inverse pfet_01v8 0.15 tt_27 6 0.5 0] vgs
} -result 1.0

test lookup-inverse-below-top {below the value at the top of the sweep fails} -setup {
    use peaks
} -body {
    ::munvik::lookup::inverse pfet_01v8 0.15 tt_27 5.9 0.5 0
} -returnCodes error -result {wanted gm/ID 5.9 is below 6.0 1/V at the top of\
    the sweep, VGS 1.0 V, of pfet_01v8, L 0.15 um, tt_27, VDS 0.5 V, VSB 0 V}

# ------------------------------------------------------------------------------
#  Lowest corner
# ------------------------------------------------------------------------------
# At VGS 0.5 V the corner tables rise in gm/ID with corner order at VDS 0.5 V,
# fall with it at VDS 1.0 V, and dip at ff_27 at VDS 0.5 V and VSB 0.2 V.

test lookup-corner-first {the first corner wins when it is lowest} -setup {
    use corners
} -body {
    ::munvik::lookup::lowest_corner nfet_01v8 0.15 1e-5 0.5 0
} -result {tt_m40 15.0}

test lookup-corner-last {the last corner wins when it is lowest} -setup {
    use corners
} -body {
    ::munvik::lookup::lowest_corner nfet_01v8 0.15 1e-5 1.0 0
} -result {fs_125 15.0}

test lookup-corner-middle {a middle corner wins between grid currents} -setup {
    use corners
} -body {
    lassign [::munvik::lookup::lowest_corner nfet_01v8 0.15 5.5e-5 0.5 0.2] \
        corner value
    list $corner [near $value 10.035]
} -result {ff_27 1}

test lookup-corner-below-floor {a current below the floor fails} -setup {
    use corners
} -body {
    ::munvik::lookup::lowest_corner nfet_01v8 0.15 9e-8 0.5 0
} -returnCodes error -match glob -result {ID/W 9e-8 A/um is below the floor*}

test lookup-corner-above-top {a current above the top of the sweep fails} -setup {
    use corners
} -body {
    ::munvik::lookup::lowest_corner nfet_01v8 0.15 1.01e-4 0.5 0
} -returnCodes error -match glob -result {ID/W 1.01e-4 A/um is above 0.0001 A/um*}

# ------------------------------------------------------------------------------
#  Garbled and missing tables
# ------------------------------------------------------------------------------

foreach {name message} {
    missing_column {*missing_column.tsv line 1 lacks the column cdb_w}
    wrong_name     {*wrong_name.tsv line 1 lacks the column gm_id}
    wrong_order    {*wrong_order.tsv line 1 reads 'vgs vds vsb gm_id id_w *' where*}
    no_description {*no_description.tsv line 2 is not a '#' line of keys and values}
    short_row      {*short_row.tsv line 7 holds 10 fields where 11 are expected}
    non_number     {*non_number.tsv line 9 gives gm_gds 'nan', which is not a number}
    grid_hole      {*grid_hole.tsv line 8 is at vgs 0 vds 0.5 vsb 0.2 where the grid\
                    expects vgs 1.0 vds 1.0 vsb 0, so a point is missing*}
    out_of_order   {*out_of_order.tsv line 4 is at vgs 1.0 vds 0.5 vsb 0 where the\
                    grid expects vgs 0.5 *}
} {
    test lookup-garbled-$name "a table with the fault $name fails" -body {
        ::munvik::lookup::read_table [file join $cases garbled $name.tsv] \
            nfet_01v8 0.15 tt_27
    } -returnCodes error -match glob -result $message
}

test lookup-garbled-short-end {a table that stops early fails} -body {
    set path [file join $work short_end.tsv]
    set channel [open [file join $cases grid nfet_01v8 tt_27 L0.15.tsv] r]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 0 end-1]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    ::munvik::lookup::read_table $path nfet_01v8 0.15 tt_27
} -returnCodes error -match glob -result {*short_end.tsv holds 11 rows where its\
    grid of 3 vgs, 2 vds and 2 vsb values needs 12}

test lookup-good-table {the table the faults were made from reads} -body {
    set table [::munvik::lookup::read_table \
                   [file join $cases grid nfet_01v8 tt_27 L0.15.tsv] \
                   nfet_01v8 0.15 tt_27]
    dict get $table grid
} -result {vgs {0 0.5 1.0} vds {0.5 1.0} vsb {0 0.2}}

foreach {name request message} {
    device {pfet_01v8 0.15 tt_27} {*line 2 gives device nfet_01v8 where pfet_01v8 *}
    length {nfet_01v8 0.18 tt_27} {*line 2 gives length 0.15 where 0.18 was asked for}
    corner {nfet_01v8 0.15 ss_27} {*line 2 gives corner tt_27 where ss_27 was asked for}
} {
    test lookup-other-$name "a table of another $name fails" -body {
        ::munvik::lookup::read_table [file join $cases grid nfet_01v8 tt_27 L0.15.tsv] \
            {*}$request
    } -returnCodes error -match glob -result $message
}

test lookup-missing-table {a missing table names make tables and its path} -setup {
    use grid
} -body {
    grid_value gm_id 0.5 0.5 0 0.25
} -returnCodes error -match glob \
    -result "no table [file join $cases grid nfet_01v8 tt_27 L0.25.tsv];\
             build the tables with make tables"

test lookup-missing-upper-length {a length needing a missing table fails} -setup {
    use grid
} -body {
    grid_value gm_id 0.5 0.5 0 0.2
} -returnCodes error -match glob -result {no table *L0.25.tsv; *make tables}

test lookup-unknown-corner {an unknown corner fails} -setup {
    use grid
} -body {
    ::munvik::lookup::value nfet_01v8 0.15 nokit_27 gm_id 0.5 0.5 0
} -returnCodes error -match glob -result {no corner named 'nokit_27'*}

test lookup-cache {a table once read is not read again until forgotten} -setup {
    set copy [file join $work cached]
    file delete -force $copy
    file mkdir [file join $copy nfet_01v8]
    file copy [file join $cases grid nfet_01v8 tt_27] [file join $copy nfet_01v8]
    set ::munvik::tables::folder $copy
} -body {
    set first [grid_value gm_id 0.5 0.5 0]
    file delete [file join $copy nfet_01v8 tt_27 L0.15.tsv]
    set second [grid_value gm_id 0.5 0.5 0]
    ::munvik::lookup::forget
    list $first $second [catch {grid_value gm_id 0.5 0.5 0} message] \
        [string match "no table *make tables" $message]
} -result {24.0 24.0 1 1}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

test lookup-command-row {a gate voltage prints the row, vgs first} -setup {
    use grid
} -body {
    ::munvik::lookup::command {--device nfet_01v8 --length 0.15 --corner tt_27
        --vds 1.0 --vsb 0.2 --vgs 0.5}
} -result 0 -output [join {
    {vgs    0.5}
    {vds    1}
    {vsb    0.2}
    {id_w   9.68e-06}
    {gm_id  24}
    {gm_gds 48.5}
    {ft     2.25e+09}
    {gmb_gm 0.209}
    {cgg_w  1.5e-15}
    {cgd_w  6e-16}
    {cdb_w  1.1e-15}
} \n]\n

test lookup-command-gm-id {a wanted gm/ID prints the row above the peak} -setup {
    use peaks
} -body {
    ::munvik::lookup::command {--device pfet_01v8 --length 0.15 --corner tt_27
        --vds 0.5 --vsb 0 --gm_id 16.5}
} -result 0 -match glob -output "vgs    0.525*\ngm_id  16.5\n*"

foreach {name arguments message} {
    unknown  {--device nfet_01v8 --width 5}           {*unknown option '--width'*}
    twice    {--vds 0.5 --vds 0.6}                    {*option --vds is given twice*}
    no-value {--device}                               {*option --device has no value*}
    missing  {--device nfet_01v8 --length 0.15 --corner tt_27 --vds 0.5 --vgs 0.5}
             {*option --vsb is required*}
    both     {--device nfet_01v8 --length 0.15 --corner tt_27 --vds 0.5 --vsb 0
              --vgs 0.5 --gm_id 20}                   {*give one of --vgs and --gm_id*}
    neither  {--device nfet_01v8 --length 0.15 --corner tt_27 --vds 0.5 --vsb 0}
             {*give one of --vgs and --gm_id*}
    text     {--device nfet_01v8 --length short --corner tt_27 --vds 0.5 --vsb 0
              --vgs 0.5}                              {*option --length takes a number*}
} {
    test lookup-command-$name "the command refuses the case $name" -setup {
        use grid
    } -body {
        ::munvik::lookup::command $arguments
    } -result 2 -output {} -match glob \
        -errorOutput "$message\nusage: munvik lookup --device D *"
}

test lookup-command-exit {bin/munvik exits 2 on a bad option and 1 on an error} -body {
    set program [file join $root bin munvik]
    set results {}
    foreach arguments {
        {--bogus 1}
        {--device nfet_01v8 --length 0.15 --corner nokit_27 --vds 0.5 --vsb 0
         --vgs 0.5}
    } {
        set status 0
        if {[catch {exec [info nameofexecutable] $program lookup {*}$arguments \
                        2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend results $status [lindex [split $output \n] 0]
    }
    return $results
} -match glob -result {2 {munvik lookup: unknown option '--bogus'}\
    1 {munvik: no corner named 'nokit_27'; corners are tt_m40, *}}

# ------------------------------------------------------------------------------
#  Characterisation tables
# ------------------------------------------------------------------------------
# These read the tables that make tables writes under build/tables. A missing
# table fails them.

proc use_built {} {
    set ::munvik::tables::folder [file join $::root build tables]
}

test lookup-real-grid {the built tables hold the full grid} -setup {
    use_built
} -body {
    lmap device {nfet_01v8 pfet_01v8} {
        set table [::munvik::lookup::table $device 0.15 tt_27]
        lmap axis {vgs vds vsb} {
            llength [dict get $table grid $axis]
        }
    }
} -result {{73 36 4} {73 36 4}}

test lookup-real-pfet-peak {pfet 0.15 um tt_27 peaks near 15.3 at VSG 0.65 V} -setup {
    use_built
} -body {
    set peak [::munvik::lookup::peak pfet_01v8 0.15 tt_27 0.9 0]
    list [within gm_id [dict get $peak gm_id] 15.0 15.6] \
        [within vgs [dict get $peak vgs] 0.6 0.7]
} -result {ok ok}

test lookup-real-pfet-crossings {a gm/ID of 15 is met three times} -setup {
    use_built
} -body {
    set points [::munvik::lookup::curve pfet_01v8 0.15 tt_27 0.9 0]
    set peak [::munvik::lookup::peak pfet_01v8 0.15 tt_27 0.9 0]
    set row [::munvik::lookup::inverse pfet_01v8 0.15 tt_27 15 0.9 0]
    set vgs [dict get $row vgs]
    list [crossings $points 15] \
        [expr {$vgs > [dict get $peak vgs] ? "above" : "vgs $vgs at or below the peak"}] \
        [within gm_id [dict get $row gm_id] 14.999 15.001]
} -result {3 above ok}

test lookup-real-pfet-below-peak {just below the pfet peak succeeds} -setup {
    use_built
} -body {
    set peak [::munvik::lookup::peak pfet_01v8 0.15 tt_27 0.9 0]
    set wanted [expr {[dict get $peak gm_id] - 0.01}]
    set row [::munvik::lookup::inverse pfet_01v8 0.15 tt_27 $wanted 0.9 0]
    set peak_vgs [dict get $peak vgs]
    within vgs [dict get $row vgs] $peak_vgs [expr {$peak_vgs + 0.1}]
} -result ok

test lookup-real-pfet-above-peak {just above the pfet peak fails, naming both} -setup {
    use_built
} -body {
    set peak [::munvik::lookup::peak pfet_01v8 0.15 tt_27 0.9 0]
    set wanted [expr {[dict get $peak gm_id] + 0.01}]
    catch {::munvik::lookup::inverse pfet_01v8 0.15 tt_27 $wanted 0.9 0} message
    list [string first "wanted gm/ID $wanted " $message] \
        [string first "the peak [dict get $peak gm_id] 1/V" $message]
} -match glob -result {0 [1-9]*}

test lookup-real-floor-bottom {pfet 0.18 um ss_125 reaches about 21 at VSG 0} -setup {
    use_built
} -body {
    set points [::munvik::lookup::curve pfet_01v8 0.18 ss_125 0.9 0]
    lassign [lindex $points 0] bottom_vgs bottom_gm_id
    list $bottom_vgs [within gm_id $bottom_gm_id 20.0 22.0]
} -result {0.0 ok}

# Each fall is given as the lower VGS with the gm/ID there and one step up.
test lookup-real-floor-rising {pfet 0.18 um ss_125 rises steadily as VSG falls} -setup {
    use_built
} -body {
    set points [::munvik::lookup::curve pfet_01v8 0.18 ss_125 0.9 0]
    set falls {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] lower_vgs lower_gm_id
        set upper_gm_id [lindex $points $index 1]
        if {$lower_gm_id < $upper_gm_id} {
            lappend falls [format "%s %.3f %.3f" $lower_vgs $lower_gm_id \
                               $upper_gm_id]
        }
    }
    return $falls
} -result {}

test lookup-real-floor-rising-above {pfet 0.18 um ss_125 rises steadily from the top down to the floor} -setup {
    use_built
} -body {
    set points [::munvik::lookup::curve pfet_01v8 0.18 ss_125 0.9 0]
    set falls {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] lower_vgs lower_gm_id lower_id_w
        set upper_gm_id [lindex $points $index 1]
        if {$lower_id_w >= $::munvik::lookup::floor
            && $lower_gm_id < $upper_gm_id} {
            lappend falls [format "%s %.3f %.3f" $lower_vgs $lower_gm_id \
                               $upper_gm_id]
        }
    }
    return $falls
} -result {}

test lookup-real-floor-peak {pfet 0.18 um ss_125 peaks at the floor} -setup {
    use_built
} -body {
    set floor $::munvik::lookup::floor
    set peak [::munvik::lookup::peak pfet_01v8 0.18 ss_125 0.9 0]
    set vgs [dict get $peak vgs]
    set at_peak [::munvik::lookup::value pfet_01v8 0.18 ss_125 id_w $vgs 0.9 0]
    set below [::munvik::lookup::value pfet_01v8 0.18 ss_125 id_w \
                   [expr {$vgs - 0.025}] 0.9 0]
    list [expr {$vgs > 0}] [within id_w $at_peak $floor [expr {2 * $floor}]] \
        [expr {$below < $floor ? "below" : "id_w $below under the peak"}]
} -result {1 ok below}

test lookup-real-floor-refuses {between the floor's value and 21 fails} -setup {
    use_built
} -body {
    set peak [::munvik::lookup::peak pfet_01v8 0.18 ss_125 0.9 0]
    set bottom [::munvik::lookup::value pfet_01v8 0.18 ss_125 gm_id 0 0.9 0]
    set wanted [expr {([dict get $peak gm_id] + $bottom) / 2}]
    ::munvik::lookup::inverse pfet_01v8 0.18 ss_125 $wanted 0.9 0
} -returnCodes error -match glob -result {wanted gm/ID * is above the peak *}

# ------------------------------------------------------------------------------
#  Closed output
# ------------------------------------------------------------------------------
# bin/munvik reads the built tables here. The first run gives head its line,
# and the printf loop runs until head has exited, so the second run always
# writes into a pipe without a reader rather than racing head.

set pipe_script {
    trap '' PIPE
    tclsh=$1 program=$2 errors=$3 status=$4
    shift 4
    {
        "$tclsh" "$program" lookup "$@"
        while printf '\n' 2> /dev/null; do :; done
        "$tclsh" "$program" lookup "$@"
        echo $? > "$status"
    } 2> "$errors" | head -1
}
set pipe_arguments {--device pfet_01v8 --length 0.15 --corner tt_27 --vds 0.9
                    --vsb 0 --gm_id 14}

test lookup-command-head {a lookup piped into head -1 ends quietly} -setup {
    use_built
} -body {
    set errors [file join $work head_stderr.txt]
    set status [file join $work head_status.txt]
    file delete $errors $status
    set first [exec sh -c $pipe_script sh [info nameofexecutable] \
                   [file join $root bin munvik] $errors $status \
                   {*}$pipe_arguments]
    set row [::munvik::lookup::inverse pfet_01v8 0.15 tt_27 14 0.9 0]
    list [expr {$first eq [format "%-6s %.6g" vgs [dict get $row vgs]]
                ? "first line" : $first}] \
        [string trim [read_file $errors]] [string trim [read_file $status]]
} -result {{first line} {} 141}

test lookup-command-full {a write error other than a closed pipe is reported} -setup {
    use_built
} -body {
    set errors [file join $work full_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin munvik] \
                    lookup {*}$pipe_arguments > /dev/full 2> $errors} \
             output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trim [read_file $errors]]
} -result {1 {munvik: error writing "stdout": no space left on device}}

cleanupTests
