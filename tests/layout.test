# ==============================================================================
#  layout.test   Layout emitters: small cells read back
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

set work [file join $root build tests layout]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
#  Read-back helpers
# ------------------------------------------------------------------------------
# Magic's own extraction of the built .mag gives each finger with its place
# and nets, so the order is read from the layout and not from the emitter.

proc extract {cell folder} {
    global env
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $folder extract_$cell.tcl]
    set channel [open $script w]
    puts $channel "load $cell\nextract all\nquit -noprompt"
    close $channel
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1
    } finally {
        cd $here
    }
    set path [file join $folder $cell.ext]
    if {![file exists $path]} {
        error "magic wrote no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Each finger as {y x gate drain_side_terminals...} from the device lines.
proc fingers {text} {
    set fingers {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} {
            continue
        }
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        set x [lindex $words 3]
        set y [lindex $words 4]
        set nets [lmap word [lsearch -all -inline -glob $words {"*"}] {
            string trim $word \"
        }]
        lassign $nets body gate first second
        lappend fingers [list $y $x $gate $first $second $body]
    }
    return $fingers
}

# Rows from the top, each a list of fingers sorted by x.
proc rows {fingers} {
    set rows [dict create]
    foreach finger [lsort -integer -index 1 $fingers] {
        dict lappend rows [lindex $finger 0] $finger
    }
    set ordered {}
    foreach y [lsort -integer -decreasing [dict keys $rows]] {
        lappend ordered [dict get $rows $y]
    }
    return $ordered
}

# Letters of a row: one letter a unit of two fingers, D for a dummy.
proc letters {row key} {
    set letters {}
    set previous ""
    set count 0
    foreach finger $row {
        lassign $finger y x gate first second body
        if {$gate eq $first && $first eq $second && $second eq $body} {
            lappend letters D
            set previous ""
            continue
        }
        set net [expr {$key eq "gate" ? $gate : [drain $first $second $body]}]
        if {$net eq $previous && $count == 1} {
            set count 0
            continue
        }
        lappend letters $net
        set previous $net
        set count 1
    }
    return $letters
}

proc drain {first second source} {
    return [expr {$first eq $source ? $second : $first}]
}

proc ports {text} {
    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^port "([^"]+)" (\d+)} $line -> name index]} {
            lappend ports [list $index $name]
        }
    }
    return [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
}

# ------------------------------------------------------------------------------
#  Small variant
# ------------------------------------------------------------------------------

set small [::munvik::cells::load_sizing \
               [file join $root tests cases small_sizing.tcl]]
foreach cell {input_pair sink_mirror} {
    set built($cell) [catch {
        ::munvik::layout::build [::munvik::cells::describe $small $cell] $work
    } message]
    set extracted($cell) ""
    if {!$built($cell)} {
        set extracted($cell) [extract $cell $work]
    } else {
        puts "build of $cell failed: $message"
    }
}

test layout-pair-builds {the small input pair builds its views} -body {
    list $built(input_pair) \
        [file exists [file join $work input_pair.mag]] \
        [file exists [file join $work input_pair.gds]] \
        [file exists [file join $work input_pair.groups]]
} -result {0 1 1 1}

test layout-pair-order {input pair rows read back ABBA over BAAB} -body {
    lmap row [rows [fingers $extracted(input_pair)]] {
        string map {inp A inn B} [join [letters $row gate] ""]
    }
} -result {DABBAD DBAABD}

test layout-pair-dummies {one dummy finger at each row end, all on tail} -body {
    set result {}
    foreach row [rows [fingers $extracted(input_pair)]] {
        foreach finger [list [lindex $row 0] [lindex $row end]] {
            lappend result [lrange $finger 2 end]
        }
    }
    lsort -unique $result
} -result {{tail tail tail tail}}

test layout-pair-drains {each gate net drives its own folding node} -body {
    set pairs {}
    foreach finger [fingers $extracted(input_pair)] {
        lassign $finger y x gate first second body
        if {$gate eq "tail"} {
            continue
        }
        lappend pairs [list $gate [drain $first $second tail]]
    }
    lsort -unique $pairs
} -result {{inn fold_n} {inp fold_p}}

test layout-pair-fingers {finger count and size of the small pair} -body {
    set text $extracted(input_pair)
    list [llength [fingers $text]] \
        [llength [regexp -all -inline {l=30 w=1000} $text]]
} -result {20 20}

test layout-pair-ports {input pair ports labelled in order} -body {
    ports $extracted(input_pair)
} -result {inp inn fold_p fold_n tail vss}

test layout-sink-order {sink rows read back with the reference mirrored} -body {
    lmap row [rows [fingers $extracted(sink_mirror)]] {
        string map {fold_p A fold_n B reference R} [join [letters $row drain] ""]
    }
} -result {DARDDBD DBDDRAD}

test layout-sink-dummies {one dummy finger at each row end, all on vss} -body {
    set result {}
    foreach row [rows [fingers $extracted(sink_mirror)]] {
        foreach finger [list [lindex $row 0] [lindex $row end]] {
            lappend result [lrange $finger 2 end]
        }
    }
    lsort -unique $result
} -result {{vss vss vss vss}}

test layout-sink-dummy-unit {the dummy units beside the reference are tied off} -body {
    lassign [rows [fingers $extracted(sink_mirror)]] upper lower
    lmap finger [concat [lrange $upper 5 6] [lrange $lower 3 4]] {
        lrange $finger 2 end
    }
} -result [lrepeat 4 {vss vss vss vss}]

test layout-sink-gates {every sink and reference gate on vbn} -body {
    set gates {}
    foreach finger [fingers $extracted(sink_mirror)] {
        lassign $finger y x gate first second body
        if {$gate ne "vss"} {
            lappend gates $gate
        }
    }
    list [llength $gates] [lsort -unique $gates]
} -result {12 vbn}

test layout-sink-ports {sink mirror ports labelled in order} -body {
    ports $extracted(sink_mirror)
} -result {fold_p fold_n vbn reference vss}

test layout-groups-record {group record names kind, box and source} -body {
    set channel [open [file join $work input_pair.groups] r]
    set record [read $channel]
    close $channel
    set group [dict get $record groups input_pair]
    list [dict get $record cell] [dict get $group kind] \
        [dict get $group source] [llength [dict get $group box]]
} -result {input_pair pmos_pair tail 4}

# ------------------------------------------------------------------------------
#  Provisional sizes
# ------------------------------------------------------------------------------

set provisional [::munvik::cells::load_sizing \
                     [file join $root tests cases provisional_sizing.tcl]]
set full [file join $work full]
file mkdir $full
foreach cell {input_pair sink_mirror} {
    ::munvik::layout::build [::munvik::cells::describe $provisional $cell] $full
    set extracted_full($cell) [extract $cell $full]
}

# Mean finger place of each net, in database units
proc centroids {text key} {
    set sums [dict create]
    foreach finger [fingers $text] {
        lassign $finger y x gate first second body
        if {$gate eq $first && $first eq $second} {
            continue
        }
        set net [expr {$key eq "gate" ? $gate : [drain $first $second $body]}]
        dict update sums $net entry {
            lassign [expr {[info exists entry] ? $entry : {0 0 0}}] count sx sy
            set entry [list [incr count] [expr {$sx + $x}] [expr {$sy + $y}]]
        }
    }
    dict map {net entry} $sums {
        lassign $entry count sx sy
        list [expr {double($sx) / $count}] [expr {double($sy) / $count}]
    }
}

test layout-pair-full-order {the provisional pair reads back ten ABBA groups} -body {
    lmap row [rows [fingers $extracted_full(input_pair)]] {
        string map {inp A inn B} [join [letters $row gate] ""]
    }
} -result [list D[string repeat ABBA 10]D D[string repeat BAAB 10]D]

test layout-sink-full-order {the provisional sink reads back its rows} -body {
    lmap row [rows [fingers $extracted_full(sink_mirror)]] {
        string map {fold_p A fold_n B reference R} [join [letters $row drain] ""]
    }
} -result [list D[string repeat AB 8]D \
               D[string repeat BA 3]BRDDA[string repeat BA 3]D \
               D[string repeat AB 3]ADDRB[string repeat AB 3]D \
               D[string repeat BA 8]D]

test layout-pair-centroid {both pair sides share one centroid at each size} -body {
    lmap text [list $extracted(input_pair) $extracted_full(input_pair)] {
        set centre [centroids $text gate]
        expr {[dict get $centre inp] eq [dict get $centre inn]}
    }
} -result {1 1}

test layout-sink-centroid {sinks and reference share one centroid in x and y} -body {
    lmap text [list $extracted(sink_mirror) $extracted_full(sink_mirror)] {
        set centre [centroids $text drain]
        foreach net {fold_p fold_n reference} {
            puts [format "sink_mirror centroid %-9s x %10.1f  y %10.1f" $net \
                      {*}[dict get $centre $net]]
        }
        lmap axis {0 1} {
            expr {[lindex [dict get $centre fold_p] $axis]
                  == [lindex [dict get $centre fold_n] $axis]
                  && [lindex [dict get $centre fold_p] $axis]
                  == [lindex [dict get $centre reference] $axis]}
        }
    }
} -result {{1 1} {1 1}}

# Rows and columns of unit letters that hold unequal counts of A and B
proc unbalanced {rows} {
    set problems {}
    foreach pattern $rows index [lsearch -all $rows *] {
        if {[llength [lsearch -all $pattern A]] != [llength [lsearch -all $pattern B]]} {
            lappend problems "row $index"
        }
    }
    for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
        set letters [lmap pattern $rows {lindex $pattern $column}]
        if {[llength [lsearch -all $letters A]] != [llength [lsearch -all $letters B]]} {
            lappend problems "column $column"
        }
    }
    return $problems
}

test layout-sink-balance {every row and column holds as many A as B units} -body {
    set rows [dict get [::munvik::cells::describe $provisional sink_mirror] rows]
    list [llength $rows] [unbalanced $rows]
} -result {4 {}}

test layout-sink-balance-swap {one swapped unit unbalances its row and column} -body {
    unbalanced {{A B A B} {B A R D} {A B D R} {B A A A}}
} -result {{row 3} {column 2}}

# Device lines of Magic's extraction, one finger each, for the centroid
proc finger_line {x y drain} {
    format {device msubckt sky130_fd_pr__nfet_01v8 %d %d %d %d l=200 w=1000\
            "vss" "vbn" 400 0 "%s" 1000 0 "vss" 1000 0} \
        $x $y [expr {$x + 1}] [expr {$y + 1}] $drain
}

test layout-centroid-moved {a reference one finger off the centre is told apart} -body {
    set lines {}
    foreach {x drain} {0 fold_p 100 fold_n 200 fold_n 300 fold_p} {
        lappend lines [finger_line $x 0 $drain]
    }
    set centred [concat $lines [list [finger_line 150 0 reference]]]
    set moved   [concat $lines [list [finger_line 160 0 reference]]]
    lmap text [list [join $centred \n] [join $moved \n]] {
        set centre [centroids $text drain]
        expr {[dict get $centre reference] eq [dict get $centre fold_p]}
    }
} -result {1 0}

test layout-finger-totals {provisional finger counts read back} -body {
    list [llength [fingers $extracted_full(input_pair)]] \
        [llength [fingers $extracted_full(sink_mirror)]]
} -result {164 136}

# ------------------------------------------------------------------------------
#  Cell widths and via cuts
# ------------------------------------------------------------------------------
# The cuts are counted in the written GDS and held against the average
# current that the kit's LEF allows a cut at 90 C, a third of it on each.

set width_limit 0.15
set technology_lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd \
                        techlef sky130_fd_sc_hd__nom.tlef]
set cut_layers {via1 {via 68/44} via2 {via2 69/44}}

proc layout_of {folder cell} {
    set library [::munvik::check::gds::read [file join $folder $cell.gds]]
    list [::munvik::check::gds::structure $library $cell] \
        [::munvik::check::gds::micrometres $library]
}

proc cell_width {folder cell} {
    lassign [layout_of $folder $cell] structure unit
    set xs {}
    dict for {layer boxes} [dict get $structure shapes] {
        foreach box $boxes {
            lappend xs [lindex $box 0] [lindex $box 2]
        }
    }
    expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * $unit}
}

proc width_verdict {pair sink} {
    set figure [expr {abs($sink - $pair) / $pair}]
    if {$figure <= $::width_limit} {
        return within
    }
    format "%.4g past %.4g" $figure $::width_limit
}

# Average current of one cut of each layer, in A
proc cut_ratings {path} {
    if {![file readable $path]} {
        error "technology LEF $path cannot be read"
    }
    set channel [open $path r]
    set text "\n[read $channel]"
    close $channel
    set ratings [dict create]
    dict for {layer entry} $::cut_layers {
        set name [lindex $entry 0]
        if {![regexp "\nLAYER $name\\s*\n(.*?)\nEND $name\\s*\n" $text -> body]
            || ![regexp {DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;} $body -> value]
            || ![string is double -strict $value]} {
            error "technology LEF $path gives no average current for $name"
        }
        dict set ratings $layer [expr {$value * 1e-3}]
    }
    return $ratings
}

proc via_records {path} {
    if {![file readable $path]} {
        error "via record $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set vias {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {lassign $line layer net current box} message]
            || [llength $line] != 4 || [llength $box] != 4
            || ![string is double -strict $current]} {
            error "via record $path line $number is not parsed: $line"
        }
        lappend vias [list $layer $net $current $box]
    }
    if {![llength $vias]} {
        error "via record $path holds no via"
    }
    return $vias
}

# Problems of each via box whose cuts carry more than a third of their
# rating. Cuts are given as dict from layer to boxes in um.
proc via_problems {vias cuts ratings} {
    set problems {}
    foreach via $vias {
        lassign $via layer net current box
        if {![dict exists $ratings $layer]} {
            error "no current rating for $layer"
        }
        lassign $box x1 y1 x2 y2
        set count 0
        foreach cut [dict get $cuts $layer] {
            lassign $cut cx1 cy1 cx2 cy2
            set x [expr {($cx1 + $cx2) / 2.0}]
            set y [expr {($cy1 + $cy2) / 2.0}]
            if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                incr count
            }
        }
        set limit [expr {[dict get $ratings $layer] / 3.0}]
        if {$count == 0} {
            lappend problems "$layer $net at {$box} has no cut"
        } elseif {$current / $count > $limit * (1 + 1e-9)} {
            lappend problems [format "%s %s at {%s}: %d cuts carry %.1f uA\
                each, above %.1f uA" $layer $net $box $count \
                [expr {$current / $count * 1e6}] [expr {$limit * 1e6}]]
        }
    }
    return $problems
}

proc gds_cuts {folder cell} {
    lassign [layout_of $folder $cell] structure unit
    set cuts [dict create]
    dict for {layer entry} $::cut_layers {
        set key [lindex $entry 1]
        set boxes {}
        if {[dict exists $structure shapes $key]} {
            foreach box [dict get $structure shapes $key] {
                lappend boxes [lmap value $box {expr {$value * $unit}}]
            }
        }
        dict set cuts $layer $boxes
    }
    return $cuts
}

test layout-width {the sink mirror lies within 15 % of the pair's width} -body {
    set pair [cell_width $full input_pair]
    set sink [cell_width $full sink_mirror]
    puts [format "cell widths input_pair %.2f um  sink_mirror %.2f um" $pair $sink]
    width_verdict $pair $sink
} -result within

test layout-width-limit {a width 15 % off passes and 15.1 % fails} -body {
    list [width_verdict 100.0 115.0] [width_verdict 100.0 84.9]
} -result {within {0.151 past 0.15}}

test layout-width-missing {a cell without its GDS has no width} -body {
    cell_width $work nokit_cell
} -returnCodes error -match glob -result {GDS file */nokit_cell.gds does not exist}

test layout-cut-ratings {the kit's LEF gives a third of 0.29 and 0.48 mA} -body {
    dict map {layer rating} [cut_ratings $technology_lef] {
        format %.4f [expr {$rating / 3.0 * 1e3}]
    }
} -result {via1 0.0967 via2 0.1600}

test layout-cut-ratings-missing {a LEF without the via2 rating fails} -body {
    set path [file join $work short.tlef]
    set channel [open $path w]
    puts $channel "LAYER via\n  DCCURRENTDENSITY AVERAGE 0.29 ;\nEND via\n"
    close $channel
    cut_ratings $path
} -returnCodes error -match glob -result {*gives no average current for via2}

foreach cell {input_pair sink_mirror} {
    test layout-cuts-$cell "no via cut of the $cell carries a third of its rating" -body {
        set vias [via_records [file join $full $cell.vias]]
        set worst 0.0
        foreach via $vias {
            set worst [expr {max($worst, [lindex $via 2])}]
        }
        puts [format "%-11s %d via boxes, largest current %.1f uA" $cell \
                  [llength $vias] [expr {$worst * 1e6}]]
        via_problems $vias [gds_cuts $full $cell] [cut_ratings $technology_lef]
    } -result {}
}

test layout-cuts-limit {one cut at a third of the rating passes, past it fails} -body {
    set ratings {via2 0.48e-3}
    set cuts {via2 {{0.1 0.1 0.3 0.3} {0.5 0.1 0.7 0.3}}}
    list [via_problems {{via2 tail 0.32e-3 {0 0 0.8 0.4}}} $cuts $ratings] \
        [via_problems {{via2 tail 0.321e-3 {0 0 0.8 0.4}}} $cuts $ratings]
} -result {{} {{via2 tail at {0 0 0.8 0.4}: 2 cuts carry 160.5 uA each, above 160.0 uA}}}

test layout-cuts-none {a via box without a cut fails} -body {
    via_problems {{via1 fold_p 1e-6 {5 5 6 6}}} {via1 {{0.1 0.1 0.25 0.25}}} \
        {via1 0.29e-3}
} -result {{via1 fold_p at {5 5 6 6} has no cut}}

test layout-cuts-garbled {a garbled via record fails} -body {
    set path [file join $work garbled.vias]
    set channel [open $path w]
    puts $channel "via2 tail many {0 0 1 1}"
    close $channel
    via_records $path
} -returnCodes error -match glob -result {*line 1 is not parsed: via2 tail many*}

# Cut counts of the emitter
test layout-cuts-needed {200 uA takes 3 via1 cuts and 2 via2 cuts} -body {
    list [::munvik::layout::cuts_needed via1 200e-6] \
        [::munvik::layout::cuts_needed via2 200e-6]
} -result {3 2}

# A rail from 10.000 to 10.500 um drops to a spine of 2 um. A via box past the
# rail paints its own metal there and stays DRC clean, so only this test holds
# both boxes 0.05 um inside it.
test layout-via-stack-inside {a via stack stands 0.05 um inside its rail} -setup {
    ::munvik::layout::reset
} -body {
    ::munvik::layout::via_stack metal1 {tail left 0 2000} 10000 10500 tail 50e-6
    lmap record $::munvik::layout::vias {
        lassign $record layer - - box
        list $layer [lindex $box 1] [lindex $box 3]
    }
} -cleanup {
    ::munvik::layout::reset
} -result {{via1 10.050 10.450} {via2 10.050 10.450}}

test layout-cuts-needed-via1 {via1 cuts step past each 96.67 uA} -body {
    lmap current {96.66e-6 96.7e-6 290e-6 290.3e-6} {
        ::munvik::layout::cuts_needed via1 $current
    }
} -result {1 2 3 4}

test layout-cuts-needed-via2 {via2 cuts step past each 160 uA} -body {
    lmap current {160e-6 160.2e-6 320e-6 320.3e-6} {
        ::munvik::layout::cuts_needed via2 $current
    }
} -result {1 2 2 3}

# ------------------------------------------------------------------------------
#  Refused inputs
# ------------------------------------------------------------------------------

test layout-no-current {a device without a current fails} -body {
    set sizing [dict replace $small input_pair \
                    {pair {model pfet_01v8 width 5 length 0.15 fingers 8}}]
    ::munvik::layout::draw [::munvik::cells::describe $sizing input_pair]
} -returnCodes error -result {input_pair pair_p has no current, and its vias are sized from it}

test layout-reference-refused {a reference of 2 fingers fails} -body {
    set sizing [dict set small sink_mirror reference fingers 2]
    ::munvik::cells::describe $sizing sink_mirror
} -returnCodes error -result {sink_mirror reference has 2 fingers, not a multiple of 4}

test layout-rows-refused {an odd row count fails} -body {
    set path [file join $work odd_rows.tcl]
    set channel [open $path w]
    puts $channel {set sizing {sink_mirror {rows 3}}}
    close $channel
    ::munvik::cells::load_sizing $path
} -returnCodes error -match glob -result {*sink_mirror rows '3' is not an even count of at least 2}

test layout-pair-fingers-refused {a pair side not a multiple of 8 fails} -body {
    set sizing [dict replace $small input_pair \
                    {pair {model pfet_01v8 width 5 length 0.15 fingers 12}}]
    ::munvik::cells::describe $sizing input_pair
} -returnCodes error -match glob -result {*12 fingers, not a multiple of 8*}

test layout-off-grid {a length off the 5 nm grid fails} -body {
    set sizing [dict replace $small input_pair \
                    {pair {model pfet_01v8 width 5 length 0.152 fingers 8
                           current 10e-6}}]
    ::munvik::layout::draw [::munvik::cells::describe $sizing input_pair]
} -returnCodes error -match glob -result {*off the 5 nm grid*}

test layout-unknown-letter {a pattern letter naming no device fails} -body {
    set description [::munvik::cells::describe $small input_pair]
    dict set description rows {{A C C A} {B A A B}}
    ::munvik::layout::draw $description
} -returnCodes error -match glob -result {*letter C names no device*}

test layout-unknown-cell {a cell with no layout plan fails} -body {
    set description [::munvik::cells::describe $small input_pair]
    dict set description name nokit_cell
    ::munvik::layout::draw $description
} -returnCodes error -result {no layout plan for cell nokit_cell}

test layout-missing-pdk {no PDK_ROOT fails before magic runs} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        ::munvik::layout::build [::munvik::cells::describe $small input_pair] \
            [file join $work nopdk]
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test layout-missing-sizing {a missing size file fails} -body {
    ::munvik::cells::load_sizing [file join $work none.tcl]
} -returnCodes error -match glob -result {*cannot be read}

test layout-garbled-sizing {a size file with a bad finger count fails} -body {
    set path [file join $work garbled.tcl]
    set channel [open $path w]
    puts $channel {set sizing {input_pair {pair {model pfet_01v8 width 5 length 0.15 fingers eight}}}}
    close $channel
    ::munvik::cells::load_sizing $path
} -returnCodes error -match glob -result {*fingers 'eight' is not a positive whole number}

test layout-zero-current {a size file with a current of zero fails} -body {
    set path [file join $work zero_current.tcl]
    set channel [open $path w]
    puts $channel {set sizing {input_pair {pair {model pfet_01v8 width 5 length 0.15 fingers 8 current 0}}}}
    close $channel
    ::munvik::cells::load_sizing $path
} -returnCodes error -match glob -result {*pair current '0' is not a positive number}

cleanupTests
