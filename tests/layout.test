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

test layout-sink-order {sink rows read back A R B over B, dummy unit, A} -body {
    lmap row [rows [fingers $extracted(sink_mirror)]] {
        string map {fold_p A fold_n B reference R} [join [letters $row drain] ""]
    }
} -result {DARBD DBDDAD}

test layout-sink-dummies {one dummy finger at each row end, all on vss} -body {
    set result {}
    foreach row [rows [fingers $extracted(sink_mirror)]] {
        foreach finger [list [lindex $row 0] [lindex $row end]] {
            lappend result [lrange $finger 2 end]
        }
    }
    lsort -unique $result
} -result {{vss vss vss vss}}

test layout-sink-dummy-unit {the dummy unit under the reference is tied off} -body {
    set row [lindex [rows [fingers $extracted(sink_mirror)]] 1]
    lmap finger [lrange $row 3 4] {lrange $finger 2 end}
} -result {{vss vss vss vss} {vss vss vss vss}}

test layout-sink-gates {every sink and reference gate on vbn} -body {
    set gates {}
    foreach finger [fingers $extracted(sink_mirror)] {
        lassign $finger y x gate first second body
        if {$gate ne "vss"} {
            lappend gates $gate
        }
    }
    list [llength $gates] [lsort -unique $gates]
} -result {10 vbn}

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
} -result [list D[string repeat AB 7]AR[string repeat BA 7]BD \
               D[string repeat BA 7]BDD[string repeat AB 7]AD]

test layout-pair-centroid {both pair sides share one centroid at each size} -body {
    lmap text [list $extracted(input_pair) $extracted_full(input_pair)] {
        set centre [centroids $text gate]
        expr {[dict get $centre inp] eq [dict get $centre inn]}
    }
} -result {1 1}

test layout-sink-centroid {sinks share one centroid and the reference its x} -body {
    lmap text [list $extracted(sink_mirror) $extracted_full(sink_mirror)] {
        set centre [centroids $text drain]
        list [expr {[dict get $centre fold_p] eq [dict get $centre fold_n]}] \
            [expr {[lindex [dict get $centre fold_p] 0]
                   == [lindex [dict get $centre reference] 0]}]
    }
} -result {{1 1} {1 1}}

test layout-finger-totals {provisional finger counts read back} -body {
    list [llength [fingers $extracted_full(input_pair)]] \
        [llength [fingers $extracted_full(sink_mirror)]]
} -result {164 128}

# ------------------------------------------------------------------------------
#  Refused inputs
# ------------------------------------------------------------------------------

test layout-pair-fingers-refused {a pair side not a multiple of 8 fails} -body {
    set sizing [dict replace $small input_pair \
                    {pair {model pfet_01v8 width 5 length 0.15 fingers 12}}]
    ::munvik::cells::describe $sizing input_pair
} -returnCodes error -match glob -result {*12 fingers, not a multiple of 8*}

test layout-off-grid {a length off the 5 nm grid fails} -body {
    set sizing [dict replace $small input_pair \
                    {pair {model pfet_01v8 width 5 length 0.152 fingers 8}}]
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

cleanupTests
