# ==============================================================================
#  noise.test   Gate noise decks, tables and their reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set cases   [file join $root tests cases noise]
set work    [file join $root build tests noise]
set built   $::munvik::tables::folder
set netlist [file join $root build netlist folded_cascode.spice]
file delete -force $work
file mkdir $work

set boltzmann 1.380649e-23

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc use {folder} {
    set ::munvik::tables::folder $folder
    ::munvik::noise::forget
}

proc use_case {name} {
    use [file join $::cases $name]
}

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rounded {result} {
    dict map {key value} $result {format %.6g $value}
}

# A figure within its tolerance reads "ok"; otherwise the figure is returned
# so that a failure shows what the run gave.
proc within {name value expected tolerance} {
    set apart [expr {abs($value - $expected) / abs($expected)}]
    if {$apart <= $tolerance} {
        return ok
    }
    format "%s %.6g is %.1f %% from %.6g" $name $value [expr {100 * $apart}] \
        $expected
}

proc garbled_path {name} {
    file join $::cases garbled $name.tsv
}

proc garbled {name} {
    ::munvik::noise::read_table [garbled_path $name] pfet_01v8
}

proc small_path {} {
    file join $::cases small pfet_01v8 noise.tsv
}

# Index of a finger of the noise decks
proc finger_index {length density} {
    foreach finger [::munvik::noise::fingers] index [lsearch -all [::munvik::noise::fingers] *] {
        lassign $finger grid value
        if {$grid == $length && $value == $density} {
            return $index
        }
    }
    error "no finger at L=$length and ID/W $density"
}

# Output files of a noise deck as ngspice writes them, with every finger at
# its density times SCALE, a gm/ID of 19, 20 and 21 at -40, 27 and 125 C and
# a density of 30 nV/rtHz. The changes dict replaces the current scale or
# the spectrum text of single fingers by index, at every temperature.
proc write_output {folder device {changes {}}} {
    file delete -force $folder
    file mkdir $folder
    set width [dict get $::munvik::tables::finger w]
    set sign [::munvik::fingers::sign $device noise]
    foreach temperature $::munvik::tables::temperatures gm_id {19.0 20.0 21.0} {
        set names {d}
        set values [list [expr {$sign * 0.9}]]
        foreach finger [::munvik::noise::fingers] index [lsearch -all [::munvik::noise::fingers] *] {
            lassign $finger length density
            set scale 1.0
            if {[dict exists $changes scale $index]} {
                set scale [dict get $changes scale $index]
            }
            set current [expr {$density * $width * $scale}]
            lappend names "i(vsense$index)" [::munvik::noise::vector $device $index]
            lappend values [expr {$sign * $current}] [expr {$gm_id * $current}]

            set spectrum " frequency       inoise_spectrum\n\
                          9.00000000e+05  3.10000000e-08\n\
                          1.00000000e+06  3.00000000e-08\n\
                          1.10000000e+06  2.90000000e-08\n"
            if {[dict exists $changes spectrum $index]} {
                set spectrum [dict get $changes spectrum $index]
            }
            if {$spectrum ne "none"} {
                write_text [file join $folder [::munvik::noise::spectrum_file \
                                                   $temperature $index]] $spectrum
            }
        }
        write_text [file join $folder [::munvik::noise::op_file $temperature]] \
            "[join $names]\n[join $values]\n"
    }
}

# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

test noise-file-missing {a missing table names its file and make tables} -setup {
    use [file join $work empty]
} -body {
    failure_of {::munvik::noise::density pfet_01v8 0.15 tt_27 1e-6}
} -cleanup {
    use $built
} -result "no noise table [file join $work empty pfet_01v8 noise.tsv];\
    build it with make tables"

test noise-missing-column {a table without a column fails} -body {
    failure_of {garbled missing_column}
} -result "[garbled_path missing_column] line 1 lacks the column gm_id"

test noise-extra-column {a table with a column too many fails} -body {
    failure_of {garbled extra_column}
} -result "[garbled_path extra_column] line 1 holds the extra column 'svg_flicker'"

test noise-short-row {a row with a field missing fails} -body {
    failure_of {garbled short_row}
} -result "[garbled_path short_row] line 6 holds 4 fields where 5 are expected"

test noise-non-number {a field that is not a number fails} -body {
    failure_of {garbled non_number}
} -result "[garbled_path non_number] line 6 gives svg 'n/a', which is not a\
    number"

test noise-negative-svg {a negative density fails} -body {
    failure_of {garbled negative_svg}
} -result "[garbled_path negative_svg] line 7 gives svg -4e-8, which is not\
    above zero"

test noise-zero-gm-id {a zero gm/ID fails} -body {
    failure_of {garbled zero_gm_id}
} -result "[garbled_path zero_gm_id] line 8 gives gm_id 0, which is not above\
    zero"

test noise-unknown-corner {a row of a corner that the tables do not have fails}\
        -body {
    failure_of {garbled unknown_corner}
} -result "[garbled_path unknown_corner] line 9 gives corner 'xx_125', which is\
    not a table corner"

test noise-off-grid-length {a row at a length off the grid fails} -body {
    failure_of {garbled off_grid_length}
} -result "[garbled_path off_grid_length] line 4 gives length 0.3, which is not\
    a grid length (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0 um)"

test noise-other-device {a table of another device fails} -body {
    failure_of {garbled other_device}
} -result "[garbled_path other_device] line 2 does not give the device pfet_01v8"

test noise-repeated-density {a density equal to the row before it fails} -body {
    set lines [split [string trimright [read_text [small_path]] \n] \n]
    set path [file join $work repeated_density.tsv]
    write_text $path "[join [linsert $lines 3 [lindex $lines 2]] \n]\n"
    failure_of {::munvik::noise::read_table $path pfet_01v8}
} -result "[file join $work repeated_density.tsv] line 4 gives id_w 1e-7, which\
    is not above the id_w of the row before it at tt_27 and length 0.15"

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------
# The small table at tt_27 holds 40 nV/rtHz at 0.15 um and 0.1 uA/um and
# 10 nV/rtHz at 1 uA/um, and at 0.5 um 10 nV/rtHz at 0.1 uA/um and 40 nV/rtHz
# at 1 uA/um. ID/W = 0.2 uA/um lies log10(2) = 0.30103 of the way along the
# decade, and both figures are read log-log:
#   0.15 um   gm_id  24 x (16/24)^0.30103 = 24 x 0.885098 = 21.2423
#             svg    40 x (10/40)^0.30103 = 40 x 0.658813 = 26.3525 nV
#   0.5 um    gm_id  24 x (18/24)^0.30103 = 24 x 0.917043 = 22.0090
#             svg    10 x (40/10)^0.30103 = 10 x 1.517882 = 15.1788 nV

test noise-grid-row {a stored density gives its row} -setup {
    use_case small
} -body {
    list [::munvik::noise::density pfet_01v8 0.15 tt_27 1e-6] \
        [::munvik::noise::density pfet_01v8 0.15 ff_125 1e-6]
} -cleanup {
    use $built
} -result {{gm_id 16 svg 1e-8} {gm_id 15 svg 1.2e-8}}

test noise-between-falling {between a higher and a lower density the log-log\
        interpolation} -setup {
    use_case small
} -body {
    rounded [::munvik::noise::density pfet_01v8 0.15 tt_27 2e-7]
} -cleanup {
    use $built
} -result {gm_id 21.2423 svg 2.63525e-08}

test noise-between-rising {between a lower and a higher density the log-log\
        interpolation} -setup {
    use_case small
} -body {
    rounded [::munvik::noise::density pfet_01v8 0.5 tt_27 2e-7]
} -cleanup {
    use $built
} -result {gm_id 22.009 svg 1.51788e-08}

test noise-density-range {a density just past either end of the rows fails}\
        -setup {
    use_case small
} -body {
    list [::munvik::noise::density pfet_01v8 0.15 tt_27 1e-7] \
        [failure_of {::munvik::noise::density pfet_01v8 0.15 tt_27 9.9e-8}] \
        [::munvik::noise::density pfet_01v8 0.15 tt_27 1e-5] \
        [failure_of {::munvik::noise::density pfet_01v8 0.15 tt_27 1.01e-5}]
} -cleanup {
    use $built
} -result [list {gm_id 24 svg 4e-8} \
    "[small_path]: id_w 9.9e-8 A/um is outside the rows of length 0.15 um at\
     tt_27, 1e-7 to 1e-5 A/um" \
    {gm_id 8 svg 6e-9} \
    "[small_path]: id_w 1.01e-5 A/um is outside the rows of length 0.15 um at\
     tt_27, 1e-7 to 1e-5 A/um"]

test noise-length-range {a length off the grid fails, past either end or\
        between} -setup {
    use_case small
} -body {
    lmap length {0.149 2.01 0.3 short} {
        failure_of {::munvik::noise::density pfet_01v8 $length tt_27 1e-6}
    }
} -cleanup {
    use $built
} -result [list \
    "[small_path] has no rows for length 0.149 um; lengths are the grid's 0.15\
     to 2.0 um (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)" \
    "[small_path] has no rows for length 2.01 um; lengths are the grid's 0.15\
     to 2.0 um (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)" \
    "[small_path] has no rows for length 0.3 um; lengths are the grid's 0.15\
     to 2.0 um (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)" \
    "[small_path]: length 'short' is not a number"]

test noise-missing-rows {a corner or a grid length without rows fails} -setup {
    use_case small
} -body {
    list [failure_of {::munvik::noise::density pfet_01v8 0.15 ss_27 1e-6}] \
        [failure_of {::munvik::noise::density pfet_01v8 0.5 ff_125 1e-6}] \
        [failure_of {::munvik::noise::density pfet_01v8 1.0 tt_27 1e-6}]
} -cleanup {
    use $built
} -result [list \
    "[small_path] has no rows for corner 'ss_27'" \
    "[small_path] has no rows for length 0.5 um at ff_125" \
    "[small_path] has no rows for length 1.0 um at tt_27"]

test noise-unknown-device {a device without a table fails} -setup {
    use_case small
} -body {
    failure_of {::munvik::noise::density nokit 0.15 tt_27 1e-6}
} -cleanup {
    use $built
} -result "no noise table for device 'nokit'\
    ([file join $cases small nokit noise.tsv]); devices are nfet_01v8,\
    pfet_01v8"

test noise-fingers {fingers in parallel divide the density by their root and\
        keep gm/ID} -setup {
    use_case small
} -body {
    list [rounded [::munvik::noise::gate_noise pfet_01v8 0.15 tt_27 1e-6 4]] \
        [rounded [::munvik::noise::gate_noise pfet_01v8 0.15 tt_27 1e-6 1]] \
        [rounded [::munvik::noise::gate_noise pfet_01v8 0.5 tt_27 2e-7 9]]
} -cleanup {
    use $built
} -result {{gm_id 16 svg 5e-09} {gm_id 16 svg 1e-08}\
    {gm_id 22.009 svg 5.05961e-09}}

test noise-fingers-garbled {fingers that are not a positive whole number fail}\
        -setup {
    use_case small
} -body {
    lmap fingers {0 -4 2.5 four {}} {
        failure_of {::munvik::noise::gate_noise pfet_01v8 0.15 tt_27 1e-6 $fingers}
    }
} -cleanup {
    use $built
} -result [list \
    "fingers '0' is not a positive whole number" \
    "fingers '-4' is not a positive whole number" \
    "fingers '2.5' is not a positive whole number" \
    "fingers 'four' is not a positive whole number" \
    "fingers '' is not a positive whole number"]

# ------------------------------------------------------------------------------
#  Decks and their output
# ------------------------------------------------------------------------------

# The lines from the option line of 125 C to the next operating point set
# the gate of every finger.
test noise-deck {a deck holds every finger at the gate voltage of its density,\
        each with a noise analysis of its own at each temperature} -body {
    set text [::munvik::noise::deck pfet_01v8 ff]
    set lines [split $text \n]
    set index [finger_index 0.5 1e-6]
    set row [::munvik::lookup::at_current pfet_01v8 0.5 ff_125 1e-6 0.9 0]
    set gate [format %.6f [expr {-[dict get $row vgs]}]]
    set first [lsearch -exact $lines "option temp=125"]
    set last [lsearch -exact -start $first $lines op]
    set block [lrange $lines $first $last]
    list [lindex $lines 0] [regexp -line {^\.temp} $text] \
        [llength [lsearch -all -regexp $lines {^noise v\(o\d+\) vg\d+ lin 3 0.9meg 1.1meg$}]] \
        [llength [lsearch -all -regexp $block {^alter vg\d+ dc = }]] \
        [expr {"alter vg$index dc = $gate" in $block}] \
        [lindex $lines $last+1 1] \
        [expr {"Vd d 0 -0.9" in $lines}] \
        [llength [lsearch -all -glob $lines "Xf* l=0.5"]]
} -result {{* pfet_01v8 gate noise at ff, -40, 27, 125 C, VDS 0.9 V} 0 135 45 1\
    op_125.txt 1 5}

test noise-rows {the rows take gm/ID from the operating point and the density at\
        1 MHz} -body {
    set folder [file join $work output]
    set index [finger_index 1.0 3e-7]
    write_output $folder nfet_01v8 [dict create scale [dict create $index 0.95]]
    set rows [::munvik::noise::table_rows nfet_01v8 tt_27 $folder]
    list [llength $rows] [::munvik::noise::row_line [lindex $rows $index]]
} -result [list 45 "tt_27\t1.0\t3e-07\t20\t3e-08"]

# The deck texts of every process are stand-ins, so that no tables are
# needed to form them, and the other processes have no rows, so the table is
# not assembled. The rows of the run folder hold the corners in order, each
# with the gm/ID of its own output files.
test noise-rows-temperatures {a deck that holds three temperatures writes each\
        temperature's rows} -setup {
    use [file join $work temperatures]
    file delete -force $::munvik::tables::folder
    foreach process $::munvik::tables::processes {
        dict set ::munvik::noise::texts [list nfet_01v8 $process] "* stand-in deck\n"
    }
} -body {
    set folder [::munvik::noise::run_folder nfet_01v8 tt]
    write_output $folder nfet_01v8
    set assembled [::munvik::noise::finish nfet_01v8 tt $folder]
    set lines [split [string trim [read_text [file join $folder rows.tsv]]] \n]
    set groups {}
    foreach line $lines {
        lassign [split $line \t] corner - - gm_id
        if {![llength $groups] || [lindex $groups end 0] ne $corner} {
            lappend groups [list $corner $gm_id 0]
        }
        lset groups end 2 [expr {[lindex $groups end 2] + 1}]
    }
    list $assembled $groups [glob -nocomplain -directory $folder -tails *.txt] \
        [read_text [file join $folder tables.cir]]
} -cleanup {
    foreach process $::munvik::tables::processes {
        dict unset ::munvik::noise::texts [list nfet_01v8 $process]
    }
    use $built
} -result [list 0 {{tt_m40 19 45} {tt_27 20 45} {tt_125 21 45}} {} \
    "* stand-in deck\n"]

test noise-rows-current {a finger whose current misses its density by more than\
        10 % fails the deck} -body {
    set folder [file join $work output]
    set index [finger_index 0.35 1e-7]
    write_output $folder nfet_01v8 [dict create scale [dict create $index 0.89]]
    failure_of {::munvik::noise::table_rows nfet_01v8 tt_27 $folder}
} -result {nfet_01v8 L=0.35 tt_27 at ID/W 1e-7 A/um: the finger carries 4.45e-07\
    A, not 5e-07 A within 10.0 %}

test noise-spectrum-frequency {a spectrum whose middle point is not at 1 MHz\
        fails} -body {
    set folder [file join $work output]
    set index [finger_index 0.15 3e-8]
    write_output $folder pfet_01v8 [dict create spectrum [dict create $index \
        " frequency inoise_spectrum\n 9e5 3.1e-8\n 1.05e6 3e-8\n 1.1e6 2.9e-8\n"]]
    failure_of {::munvik::noise::table_rows pfet_01v8 tt_27 $folder}
} -result "output file [file join $work output noise_27_0.txt] row 2 lies at\
    1.05e6 Hz, not at 1e6 Hz"

test noise-spectrum-missing {a spectrum file not written, short or holding no\
        density fails} -body {
    set folder [file join $work output]
    set results {}
    foreach spectrum [list none " frequency inoise_spectrum\n 9e5 3.1e-8\n" \
                          " frequency inoise_spectrum\n 9e5 3.1e-8\n 1e6 0\n 1.1e6 2.9e-8\n" \
                          " frequency inoise_spectrum\n 9e5 3.1e-8\n 1e6 nan\n 1.1e6 2.9e-8\n"] {
        write_output $folder pfet_01v8 [dict create spectrum [dict create 7 $spectrum]]
        lappend results [failure_of {::munvik::noise::table_rows pfet_01v8 tt_27 $folder}]
    }
    return $results
} -result [list \
    "output file [file join $work output noise_27_7.txt] cannot be read" \
    "output file [file join $work output noise_27_7.txt] holds 1 rows, not 3" \
    "output file [file join $work output noise_27_7.txt] gives a density of 0 V/rtHz" \
    "output file [file join $work output noise_27_7.txt] row 2 holds 'nan', not a number"]

test noise-op-garbled {an operating point file with a value missing fails} -body {
    set folder [file join $work output]
    write_output $folder nfet_01v8
    set lines [split [string trim [read_text [file join $folder op_27.txt]]] \n]
    write_text [file join $folder op_27.txt] \
        "[lindex $lines 0]\n[lrange [lindex $lines 1] 0 end-1]\n"
    failure_of {::munvik::noise::table_rows nfet_01v8 tt_27 $folder}
} -result "output file [file join $work output op_27.txt] holds 90 values, not 91"

# ------------------------------------------------------------------------------
#  Built tables
# ------------------------------------------------------------------------------
# A missing table fails these tests, since the sizing cannot run without it.

test noise-built-rows {every device, corner and grid length of the built\
        tables holds the five densities} -body {
    set problems {}
    foreach device $::munvik::tables::devices {
        set table [::munvik::noise::table $device]
        foreach corner [::munvik::tables::corners] {
            foreach length $::munvik::tables::lengths {
                set place [list $corner $length]
                if {![dict exists $table rows $place]} {
                    lappend problems "$device $corner $length has no rows"
                    continue
                }
                set densities [lmap row [dict get $table rows $place] {
                    lindex $row 0
                }]
                if {[llength $densities] != 5 || [llength [lmap found $densities \
                        wanted $::munvik::noise::densities {
                            if {$found == $wanted} continue
                            set found
                        }]]} {
                    lappend problems "$device $corner $length holds $densities"
                }
            }
        }
        if {[dict size [dict get $table rows]] != 135} {
            lappend problems "$device holds [dict size [dict get $table rows]]\
                              corner and length groups, not 135"
        }
    }
    return $problems
} -result {}

test noise-built-complete {every deck of the built tables counts as complete,\
        and a changed deck does not} -body {
    set incomplete {}
    foreach device $::munvik::tables::devices {
        foreach process $::munvik::tables::processes {
            set text [::munvik::noise::deck $device $process]
            ::munvik::lookup::forget
            if {![::munvik::noise::complete $device $process $text]} {
                lappend incomplete "$device $process"
            }
        }
    }
    set text [::munvik::noise::deck nfet_01v8 tt]
    list $incomplete [::munvik::noise::complete nfet_01v8 tt "$text* changed\n"]
} -result {{} 0}

test noise-built-gm-id {gm/ID of the built tables agrees with the\
        characterisation tables within 2 %} -body {
    set problems {}
    foreach device $::munvik::tables::devices {
        foreach corner {tt_27 ss_m40 ff_125} {
            foreach length $::munvik::tables::lengths {
                foreach density $::munvik::noise::densities {
                    set noise [dict get [::munvik::noise::density $device \
                                             $length $corner $density] gm_id]
                    set table [::munvik::lookup::gm_id_at_current $device \
                                   $length $corner $density 0.9 0]
                    set check [within "$device $corner L=$length $density" \
                                   $noise $table 0.02]
                    if {$check ne "ok"} {
                        lappend problems $check
                    }
                }
            }
        }
    }
    return $problems
} -result {}

# One finger's noise split into the model's own sources, from the built
# table's deck with only the noise analyses of the given fingers, each with a
# summary so that ngspice keeps every source of the finger. Returns a dict by
# finger index of the input-referred total, thermal and flicker densities.
proc finger_parts {device corner indices} {
    global parts_cache
    set key [list $device $corner $indices]
    if {[info exists parts_cache] && [dict exists $parts_cache $key]} {
        return [dict get $parts_cache $key]
    }
    set process [lindex [::munvik::tables::corner_parts $corner] 0]
    set text [::munvik::noise::deck $device $process]
    set head [lrange [split $text \n] 0 [lsearch [split $text \n] .control]]
    set lines [concat $head [list "set num_threads=1" "set wr_singlescale" \
                                 "set wr_vecnames"] \
                   [::munvik::noise::bias_lines $device $corner]]
    set files {}
    foreach index $indices {
        set source "onoise.m.xf$index.msky130_fd_pr__$device"
        lappend lines "noise v(o$index) vg$index lin 3 0.9meg 1.1meg 1" \
            "setplot previous" \
            "wrdata parts$index.txt inoise_spectrum onoise_spectrum\
             $source.id $source.1overf"
        lappend files parts$index.txt
    }
    lappend lines .endc .end
    set folder [file join $::work parts_${device}_$corner]
    ::munvik::ngspice::run [dict create name [list parts $device $corner] \
        folder $folder text "[join $lines \n]\n" files $files]

    set result [dict create]
    foreach index $indices {
        set rows [split [string trim [read_text [file join $folder parts$index.txt]]] \n]
        lassign [lindex $rows 2] frequency total output thermal flicker
        if {abs($frequency - 1e6) > 1} {
            error "parts$index.txt row 2 lies at $frequency Hz"
        }
        set gain [expr {$output / $total}]
        dict set result $index [dict create total $total \
            thermal [expr {$thermal / $gain}] flicker [expr {$flicker / $gain}]]
    }
    dict set parts_cache $key $result
    return $result
}

# The thermal part of strong inversion, 3 uA/um, at 1 MHz. The kit's models
# use BSIM4's holistic thermal noise (tnoimod 1), in which
#   S_id = 4kT Vdseff / ID x ((rnoia (gm + gmb) + gds)^2 - (rnoib (gm + gmb + gds))^2)
# and with the kit's rnoia of 0.577 to 0.94 and rnoib of 0.26 to 0.38 this
# gives gamma = S_id / (4kT gm) from about 1/2 to 3 in saturation. The flicker
# part is large at 1 MHz in these models, so only the thermal source of the
# finger is held to that range, with gm from the table's gm/ID. The table's
# density must equal the finger's total.
foreach device $::munvik::tables::devices {
    test noise-built-thermal-$device "the thermal part of a $device finger in\
            strong inversion lies within the holistic model's gamma" -body {
        set results {}
        set indices [list [finger_index 1.0 3e-6] [finger_index 2.0 3e-6]]
        set parts [finger_parts $device tt_27 $indices]
        foreach length {1.0 2.0} index $indices {
            set table [::munvik::noise::density $device $length tt_27 3e-6]
            set gm [expr {[dict get $table gm_id] * 3e-6
                          * [dict get $::munvik::tables::finger w]}]
            set thermal [dict get $parts $index thermal]
            set gamma [expr {$thermal ** 2 * $gm / (4 * $boltzmann * 300.15)}]
            puts [format "%s L=%s 3 uA/um at tt_27: table %.4g V/rtHz, thermal\
                          %.4g V/rtHz, flicker %.4g V/rtHz, gamma %.3f" $device \
                      $length [dict get $table svg] $thermal \
                      [dict get $parts $index flicker] $gamma]
            lappend results [within "L=$length total" [dict get $table svg] \
                                 [dict get $parts $index total] 1e-4] \
                [expr {$gamma >= 0.5 && $gamma <= 3.0 ? "ok" : "gamma $gamma"}]
        }
        return $results
    } -result {ok ok ok ok}
}

# The flicker part at 0.3 uA/um, the table's density less the finger's
# thermal source in power, falls as 1/sqrt(W L): from 1 to 2 um by sqrt(2),
# within 10 %.
foreach device $::munvik::tables::devices {
    test noise-built-length-$device "the flicker part of a $device finger falls\
            as the root of its length" -body {
        set indices [list [finger_index 1.0 3e-7] [finger_index 2.0 3e-7]]
        set parts [finger_parts $device tt_27 $indices]
        set flicker {}
        foreach length {1.0 2.0} index $indices {
            set svg [dict get [::munvik::noise::density $device $length tt_27 \
                                   3e-7] svg]
            set thermal [dict get $parts $index thermal]
            lappend flicker [expr {sqrt($svg ** 2 - $thermal ** 2)}]
        }
        lassign $flicker short long
        puts [format "%s flicker at 0.3 uA/um: L=1 %.4g, L=2 %.4g V/rtHz, ratio\
                      %.4f" $device $short $long [expr {$short / $long}]]
        within "flicker ratio" [expr {$short / $long}] [expr {sqrt(2)}] 0.1
    } -result ok
}

# ------------------------------------------------------------------------------
#  Sizing against the bench
# ------------------------------------------------------------------------------

# The bench with every relative .include made absolute, looked up beside the
# bench first and then from the project's root
proc bench_text {path} {
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^(\s*\.inc\w*\s+)["']?([^"'\s]+)["']?\s*$} \
                 $line -> head name] && [file pathtype $name] eq "relative"} {
            set beside [file join $folder $name]
            if {[file isfile $beside]} {
                set name $beside
            } else {
                set name [file join $::root $name]
            }
            if {![file isfile $name]} {
                error "$path includes $name, which does not exist"
            }
            set line "$head\"$name\""
        }
        lappend lines $line
    }
    join $lines \n
}

test noise-bench-tt {the predicted noise of the committed sizing at tt, 27 C and\
        1.8 V lies within 10 % of the noise bench on the schematic} -body {
    if {![file isfile $netlist]} {
        error "the OTA netlist $netlist does not exist"
    }
    set condition [dict create process tt temperature 27 vdd 1.8 \
                       corner tt_27 name tt_27_1v8]
    set lines [split [bench_text [file join $root benches noise.sp]] \n]
    set text [join [concat [list [lindex $lines 0] \
        ".lib \"[::munvik::tables::library]\" tt" ".temp 27" ".param vdd=1.8" \
        ".include \"$netlist\""] [lrange $lines 1 end]] \n]
    set simulated [dict get [::munvik::ngspice::run [dict create \
        name bench_tt folder [file join $work bench_tt] text $text \
        values vn_nv]] vn_nv]

    set targets [::munvik::size::load_targets $::munvik::size::targets_file]
    set levels  [::munvik::size::load_levels $::munvik::size::levels_file]
    set sizing  [::munvik::cells::load_sizing \
                     [file join $root design folded_cascode sizing.tcl]]
    set op [::munvik::size::operating $sizing $levels $condition]
    set predicted [dict get [::munvik::size::figures $op $sizing $levels \
                                 $targets] input_noise]
    puts [format "noise at tt, 27 C, 1.8 V: predicted %.3f, bench %.3f nV/rtHz"\
              $predicted $simulated]
    within "predicted noise" $predicted $simulated 0.1
} -result ok

cleanupTests
