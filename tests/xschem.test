# ==============================================================================
#  xschem.test   Tests of the xschem schematic writer and netlister
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

set cases [file join $root tests cases]
set work  [file join $root build tests xschem.[pid]]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc sizing_of {name} {
    ::munvik::cells::load_sizing [file join $::cases $name.tcl]
}

proc description_of {name cell} {
    ::munvik::cells::describe [sizing_of $name] $cell
}

proc read_text {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Parses a SPICE subcircuit into its name, ports and instances. Each instance
# holds its four nodes, its model and its parameters.
proc parse_netlist {path} {
    set cards {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend cards $line
        }
    }
    set subckt    {}
    set instances [dict create]
    foreach card $cards {
        regsub -all {'[^']*'} $card {0} card
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set subckt [list [lindex $words 1] [lrange $words 2 end]]
            }
            .ends {}
            X* {
                set parameters [dict create]
                foreach word [lrange $words 6 end] {
                    lassign [split $word =] key value
                    dict set parameters $key $value
                }
                dict set instances [lindex $words 0] [dict create \
                    nodes [lrange $words 1 4] model [lindex $words 5] \
                    parameters $parameters]
            }
            default {
                error "unparsed card in $path: $card"
            }
        }
    }
    dict create subckt $subckt instances $instances
}

# Builds views and netlist of a cell once per size file.
proc netlist_of {name cell} {
    variable built
    if {![info exists built($name,$cell)]} {
        set views    [file join $::work $name views]
        set netlists [file join $::work $name netlist]
        ::munvik::xschem::write_cell [description_of $name $cell] $views
        set path [::munvik::xschem::netlist $cell $views $netlists]
        set built($name,$cell) [parse_netlist $path]
    }
    return $built($name,$cell)
}

proc instance_of {name cell instance} {
    set instances [dict get [netlist_of $name $cell] instances]
    if {![dict exists $instances $instance]} {
        error "no instance $instance in $cell: [dict keys $instances]"
    }
    dict get $instances $instance
}

# Model, W, nf, L, m, mult and nodes of one instance
proc summary {name cell instance} {
    set entry [instance_of $name $cell $instance]
    set parameters [dict get $entry parameters]
    set row [list [dict get $entry model]]
    foreach key {W nf L m mult} {
        if {![dict exists $parameters $key]} {
            error "$instance has no $key"
        }
        lappend row [expr {double([dict get $parameters $key])}]
    }
    lappend row [dict get $entry nodes]
}

proc stub {mode} {
    set path [file join $::work stub_xschem.tcl]
    if {![file exists $path]} {
        set channel [open $path w]
        puts $channel {
            set arguments [lassign $argv mode]
            set directory [lindex $arguments [lsearch -exact $arguments -o]+1]
            set name      [lindex $arguments [lsearch -exact $arguments -N]+1]
            proc netlist {text} {
                set channel [open [file join $::directory $::name] w]
                puts -nonewline $channel $text
                close $channel
            }
            switch -- $mode {
                fail     {puts stderr "stub refuses"; exit 1}
                silent   {exit 0}
                nosubckt {netlist "* no subcircuit\n"}
                reorder  {
                    netlist ".subckt input_pair inn inp fold_p fold_n tail vss\n.ends\n"
                }
                partial  {
                    netlist ".subckt input_pair inp inn fold_p fold_n tail vss\n"
                }
            }
        }
        close $channel
    }
    list [info nameofexecutable] $path $mode
}

proc leftovers {directory} {
    lsort [glob -nocomplain -tails -directory $directory *]
}

set sizes {provisional_sizing small_sizing}
set roles {pair_p pair pair_n pair sink_p sink sink_n sink reference reference}
set nodes {
    pair_p    {fold_p inp tail tail}
    pair_n    {fold_n inn tail tail}
    sink_p    {fold_p vbn vss vss}
    sink_n    {fold_n vbn vss vss}
    reference {reference vbn vss vss}
}
set cells_devices {
    input_pair  {pair_p pair_n}
    sink_mirror {sink_p sink_n reference}
}

# ------------------------------------------------------------------------------
#  Subcircuit line
# ------------------------------------------------------------------------------

foreach name $sizes {
    test xschem-1.1.$name "input_pair ports in order, $name" -body {
        dict get [netlist_of $name input_pair] subckt
    } -result {input_pair {inp inn fold_p fold_n tail vss}}

    test xschem-1.2.$name "sink_mirror ports in order, $name" -body {
        dict get [netlist_of $name sink_mirror] subckt
    } -result {sink_mirror {fold_p fold_n vbn reference vss}}

    test xschem-1.3.$name "ports follow the description, $name" -body {
        set result {}
        foreach cell {input_pair sink_mirror} {
            lappend result [expr {[lindex [dict get [netlist_of $name $cell] \
                subckt] 1] eq [dict get [description_of $name $cell] ports]}]
        }
        set result
    } -result {1 1}
}

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------
# The expected row comes from the size file: one 5 um finger, nf = 1 and the
# role's fingers as m and mult.

foreach name $sizes {
    dict for {cell devices} $cells_devices {
        foreach device $devices {
            test xschem-2.$name.$device "$cell $device from $name" -body {
                summary $name $cell XM$device
            } -result [apply {{name cell device} {
                set spec [dict get [sizing_of $name] $cell \
                              [dict get $::roles $device]]
                set fingers [expr {double([dict get $spec fingers])}]
                list sky130_fd_pr__[dict get $spec model] 5.0 1.0 \
                    [expr {double([dict get $spec length])}] $fingers $fingers \
                    [dict get $::nodes $device]
            }} $name $cell $device]
        }
    }
}

test xschem-2.3 "the provisional pair is 80 fingers a side" -body {
    lrange [summary provisional_sizing input_pair XMpair_n] 3 5
} -result {0.15 80.0 80.0}

test xschem-2.4 "every instance is one finger of 5 um" -body {
    set rows {}
    foreach name $sizes {
        foreach cell {input_pair sink_mirror} {
            dict for {instance entry} [dict get [netlist_of $name $cell] instances] {
                lappend rows [dict get $entry parameters W]/[dict get $entry parameters nf]
            }
        }
    }
    lsort -unique $rows
} -result {5/1}

# ------------------------------------------------------------------------------
#  Dummies
# ------------------------------------------------------------------------------

# Two row ends a row, and two fingers a dummy unit of the sink mirror
set sink_dummies [dict create provisional_sizing 12.0 small_sizing 8.0]

foreach name $sizes {
    test xschem-3.1.$name "input_pair dummies all on tail, $name" -body {
        summary $name input_pair XMdummy
    } -result {sky130_fd_pr__pfet_01v8 5.0 1.0 0.15 4.0 4.0 {tail tail tail tail}}

    set count [dict get $sink_dummies $name]
    test xschem-3.2.$name "sink_mirror dummies all on vss, $name" -body {
        summary $name sink_mirror XMdummy
    } -result [list sky130_fd_pr__nfet_01v8 5.0 1.0 1.0 $count $count {vss vss vss vss}]
}

# ------------------------------------------------------------------------------
#  Finger totals
# ------------------------------------------------------------------------------

proc total_fingers {name cell} {
    set count 0
    set instances [dict get [netlist_of $name $cell] instances]
    dict for {instance entry} $instances {
        incr count [dict get $entry parameters m]
    }
    list [dict size $instances] $count
}

test xschem-4.1 "provisional input_pair, 80 + 80 + 4 dummies" -body {
    total_fingers provisional_sizing input_pair
} -result {3 164}

test xschem-4.2 "provisional sink_mirror, 60 + 60 + 4 + 12 dummies" -body {
    total_fingers provisional_sizing sink_mirror
} -result {4 136}

test xschem-4.3 "small input_pair, 8 + 8 + 4 dummies" -body {
    total_fingers small_sizing input_pair
} -result {3 20}

test xschem-4.4 "small sink_mirror, 4 + 4 + 4 + 8 dummies" -body {
    total_fingers small_sizing sink_mirror
} -result {4 20}

# ------------------------------------------------------------------------------
#  Missing roles
# ------------------------------------------------------------------------------

test xschem-5.1 "a size file without the pair role fails" -body {
    set directory [file join $work missing_pair]
    set failed [catch {
        ::munvik::xschem::write_cell [description_of xschem/missing_roles \
            input_pair] $directory
    } message]
    list $failed $message [file exists $directory]
} -result {1 {sizing holds no input_pair pair} 0}

test xschem-5.2 "a size file without the reference role fails" -body {
    set directory [file join $work missing_reference]
    set failed [catch {
        ::munvik::xschem::write_cell [description_of xschem/missing_roles \
            sink_mirror] $directory
    } message]
    list $failed $message [file exists $directory]
} -result {1 {sizing holds no sink_mirror reference} 0}

# ------------------------------------------------------------------------------
#  Garbled descriptions
# ------------------------------------------------------------------------------

set good [description_of small_sizing input_pair]

proc garble {script} {
    set description $::good
    eval $script
    return $description
}

proc set_device {description index key value} {
    set devices [dict get $description devices]
    lset devices $index [dict replace [lindex $devices $index] $key $value]
    dict set description devices $devices
}

proc unset_device {description index key} {
    set devices [dict get $description devices]
    lset devices $index [dict remove [lindex $devices $index] $key]
    dict set description devices $devices
}

set index 0
foreach {title script pattern} {
    "not a dict"
        {set description "name input_pair ports"}
        {cell description is not a dict}
    "no ports"
        {dict unset description ports}
        {cell description has no ports}
    "empty ports"
        {dict set description ports {}}
        {*input_pair has no ports}
    "a port twice"
        {dict set description ports {inp inp fold_p fold_n tail vss}}
        {*names a port twice*}
    "a port with a space"
        {dict set description ports {inp {in n} fold_p fold_n tail vss}}
        {*port 'in n' is not a plain name}
    "a device without a gate"
        {set description [unset_device $description 0 gate]}
        {*input_pair pair_p has no gate}
    "fingers not a number"
        {set description [set_device $description 1 fingers eight]}
        {*pair_n fingers 'eight'*}
    "zero fingers"
        {set description [set_device $description 1 fingers 0]}
        {*pair_n fingers '0'*}
    "fractional fingers"
        {set description [set_device $description 0 fingers 2.5]}
        {*pair_p fingers '2.5'*}
    "negative width"
        {set description [set_device $description 0 width -5]}
        {*pair_p width '-5'*}
    "no length"
        {set description [unset_device $description 0 length]}
        {*pair_p has no length}
    "a model of no kit"
        {set description [set_device $description 0 model nokit_01v8]}
        {*model 'nokit_01v8'*}
    "a device named twice"
        {set description [set_device $description 1 name pair_p]}
        {*device name pair_p is taken}
    "a device not a dict"
        {dict set description devices [list {name}]}
        {*not a dict with a name}
    "no devices"
        {dict set description devices {}}
        {*input_pair has no devices}
    "dummies without a net"
        {dict set description dummies [dict remove \
             [dict get $description dummies] net]}
        {*dummies has no net}
    "dummies with fingers 1.5"
        {dict set description dummies fingers 1.5}
        {*dummies fingers '1.5'*}
    "dummies not a dict"
        {dict set description dummies {net}}
        {*dummies is not a dict}
    "a bad cell name"
        {dict set description name {input pair}}
        {*cell name 'input pair'*}
} {
    test xschem-6.[incr index] "garbled description fails, $title" -body {
        set directory [file join $work garbled $index]
        set failed [catch {
            ::munvik::xschem::write_cell [garble $script] $directory
        } message]
        list $failed [string match $pattern $message] $message \
            [leftovers $directory]
    } -match glob -result [list 1 1 * {}]
}

# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

test xschem-7.1 "same description, byte-identical files" -body {
    set first  [file join $work twice first]
    set second [file join $work twice second]
    set result {}
    foreach cell {input_pair sink_mirror} {
        set description [description_of provisional_sizing $cell]
        ::munvik::xschem::write_cell $description $first
        ::munvik::xschem::write_cell $description $second
        ::munvik::xschem::write_cell $description $second
        foreach extension {sch sym} {
            lappend result [expr {
                [read_text [file join $first $cell.$extension]] eq
                [read_text [file join $second $cell.$extension]]}]
        }
    }
    list $result [leftovers $second]
} -result {{1 1 1 1} {input_pair.sch input_pair.sym sink_mirror.sch sink_mirror.sym}}

test xschem-7.2 "other fingers, other files" -body {
    set small       [file join $work twice small]
    set provisional [file join $work twice provisional]
    ::munvik::xschem::write_cell [description_of small_sizing input_pair] $small
    ::munvik::xschem::write_cell [description_of provisional_sizing input_pair] \
        $provisional
    expr {[read_text [file join $small input_pair.sch]] eq
          [read_text [file join $provisional input_pair.sch]]}
} -result 0

test xschem-7.3 "banners name the file and its generator" -body {
    set directory [file join $work banner]
    ::munvik::xschem::write_cell [description_of small_sizing sink_mirror] \
        $directory
    set result {}
    foreach extension {sch sym} {
        set lines [split [read_text [file join $directory \
            sink_mirror.$extension]] \n]
        lappend result [lindex $lines 0] [lindex $lines 2]
    }
    set result
} -result [list \
    "v \{xschem version=3.4.7 file_version=1.2" \
    "*  sink_mirror.sch   Generated by munvik/xschem.tcl from the size file" \
    "v \{xschem version=3.4.7 file_version=1.2" \
    "*  sink_mirror.sym   Generated by munvik/xschem.tcl from the size file"]

test xschem-7.4 "symbol pins in port order" -body {
    set directory [file join $work banner]
    ::munvik::xschem::write_cell [description_of small_sizing input_pair] \
        $directory
    ::munvik::xschem::symbol_pins [file join $directory input_pair.sym]
} -result {inp inn fold_p fold_n tail vss}

# ------------------------------------------------------------------------------
#  Failed netlists
# ------------------------------------------------------------------------------

set views [file join $work failing views]
::munvik::xschem::write_cell [description_of small_sizing input_pair] $views

proc failed_netlist {program {cell input_pair} {views {}}} {
    if {$views eq ""} {
        set views $::views
    }
    set netlists [file join $::work failing netlist[incr ::failures]]
    file mkdir $netlists
    set channel [open [file join $netlists $cell.spice] w]
    puts $channel "stale netlist"
    close $channel
    set saved $::munvik::xschem::program
    set ::munvik::xschem::program $program
    try {
        set failed [catch {::munvik::xschem::netlist $cell $views $netlists} message]
    } finally {
        set ::munvik::xschem::program $saved
    }
    list $failed $message [leftovers $netlists]
}
set failures 0

test xschem-8.1 "a missing schematic fails" -body {
    failed_netlist xschem no_such_cell
} -match glob -result {1 {xschem view */no_such_cell.sch cannot be read} {}}

test xschem-8.2 "xschem not on PATH fails" -body {
    failed_netlist noxschem
} -result {1 {xschem program 'noxschem' is not on PATH} {}}

test xschem-8.3 "xschem exiting non-zero fails, leaving no netlist" -body {
    failed_netlist [stub fail]
} -match glob -result {1 {xschem failed on */input_pair.sch with exit status 1: stub refuses} {}}

test xschem-8.4 "xschem writing no netlist fails" -body {
    failed_netlist [stub silent]
} -match glob -result {1 {xschem wrote no netlist of input_pair from */input_pair.sch} {}}

test xschem-8.5 "a netlist without a .subckt line fails" -body {
    failed_netlist [stub nosubckt]
} -result {1 {netlist of input_pair holds 0 .subckt lines, not 1} {}}

test xschem-8.6 "a netlist with its ports out of order fails" -body {
    failed_netlist [stub reorder]
} -result {1 {netlist of input_pair has ports {inn inp fold_p fold_n tail vss},\
its symbol has {inp inn fold_p fold_n tail vss}} {}}

test xschem-8.7 "a netlist without .ends fails" -body {
    failed_netlist [stub partial]
} -result {1 {netlist of input_pair has no single .ends} {}}

test xschem-8.8 "a schematic naming a missing symbol fails" -body {
    set broken [file join $work failing broken]
    file mkdir $broken
    file copy -force [file join $views input_pair.sym] $broken
    set text [read_text [file join $views input_pair.sch]]
    set channel [open [file join $broken input_pair.sch] wb]
    puts -nonewline $channel [string map {sky130_fd_pr/pfet_01v8.sym
        sky130_fd_pr/nokit_fet.sym} $text]
    close $channel
    failed_netlist xschem input_pair $broken
} -match glob -result {1 {xschem failed on */input_pair.sch with exit status *} {}}

test xschem-8.9 "a netlist naming a missing symbol fails" -body {
    ::munvik::xschem::check_netlist input_pair [join {
        {.subckt input_pair inp inn fold_p fold_n tail vss}
        {*  Mpair_p -  nokit_fet  IS MISSING !!!!}
        {XMpair_n fold_n inn tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=5}
        {+ nf=1 mult=8 m=8}
        {.ends}
    } \n] {inp inn fold_p fold_n tail vss} {Mpair_p Mpair_n}
} -returnCodes error -result {netlist of input_pair lacks symbols:\
*  Mpair_p -  nokit_fet  IS MISSING !!!!}

test xschem-8.10 "a netlist short of an instance fails" -body {
    ::munvik::xschem::check_netlist input_pair [join {
        {.subckt input_pair inp inn fold_p fold_n tail vss}
        {XMpair_n fold_n inn tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=5}
        {.ends}
    } \n] {inp inn fold_p fold_n tail vss} {Mpair_p Mpair_n}
} -returnCodes error -result {netlist of input_pair has no instance XMpair_p}

test xschem-8.11 "a netlist with an extra instance fails" -body {
    ::munvik::xschem::check_netlist input_pair [join {
        {.subckt input_pair inp inn fold_p fold_n tail vss}
        {XMpair_n fold_n inn tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=5}
        {XMextra fold_n inn tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=5}
        {.ends}
    } \n] {inp inn fold_p fold_n tail vss} {Mpair_n}
} -returnCodes error -result {netlist of input_pair has 2 instances, its\
schematic 1}

test xschem-8.12 "a HOME without .xschem is given one" -setup {
    set saved $env(HOME)
    set env(HOME) [file join $work home]
    file mkdir $env(HOME)
} -body {
    set path [::munvik::xschem::netlist input_pair $views \
        [file join $work failing home_netlist]]
    list [file isdirectory [file join $env(HOME) .xschem]] \
        [dict get [parse_netlist $path] subckt]
} -cleanup {
    set env(HOME) $saved
} -result {1 {input_pair {inp inn fold_p fold_n tail vss}}}

# ------------------------------------------------------------------------------
#  Symbol pins
# ------------------------------------------------------------------------------
# The body is the rectangle of the layer 4 outline, and a lead is any other
# line. Each pin box must be 5 by 5 around the outer end of one lead that
# runs straight to the body edge without entering the body.

proc read_symbol {path} {
    set outline {}
    set boxes   {}
    set leads   {}
    set number  0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string match {B *} $line]} {
            if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}$} $line \
                      -> x1 y1 x2 y2 attributes]} {
                error "symbol $path line $number is not a pin box: $line"
            }
            lappend boxes [list $x1 $y1 $x2 $y2 $attributes]
        } elseif {[string match {L *} $line]} {
            if {![regexp {^L (\d+) (\S+) (\S+) (\S+) (\S+) \{[^\}]*\}$} $line \
                      -> layer x1 y1 x2 y2]} {
                error "symbol $path line $number is not a line: $line"
            }
            if {$layer == 4} {
                lappend outline $x1 $y1 $x2 $y2
            } else {
                lappend leads [list $x1 $y1 $x2 $y2]
            }
        }
    }
    if {[llength $outline] != 16} {
        error "symbol $path has [expr {[llength $outline] / 4}] outline\
               lines, not 4"
    }
    if {![llength $boxes]} {
        error "symbol $path holds no pin box"
    }
    set xs [lmap {x y} $outline {set x}]
    set ys [lmap {x y} $outline {set y}]
    set body [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                  [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    dict create body $body boxes $boxes leads $leads
}

proc attribute {attributes key} {
    foreach word $attributes {
        if {[string match $key=* $word]} {
            return [string range $word [string length $key=] end]
        }
    }
    return {}
}

# Whether a segment reaches into the open span b1..b2 along one axis
proc reaches {a1 a2 b1 b2} {
    if {$a1 == $a2} {
        return [expr {$a1 > $b1 && $a1 < $b2}]
    }
    expr {min(max($a1, $a2), $b2) > max(min($a1, $a2), $b1)}
}

proc on_edge {x y body} {
    lassign $body bx1 by1 bx2 by2
    expr {(($x == $bx1 || $x == $bx2) && $y >= $by1 && $y <= $by2)
          || (($y == $by1 || $y == $by2) && $x >= $bx1 && $x <= $bx2)}
}

proc point {x y} {
    format "(%g, %g)" $x $y
}

proc pin_problems {path} {
    set symbol [read_symbol $path]
    set body [dict get $symbol body]
    lassign $body bx1 by1 bx2 by2
    set problems {}
    foreach box [dict get $symbol boxes] {
        lassign $box x1 y1 x2 y2 attributes
        set pin [attribute $attributes name]
        set width  [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        if {$width != 5 || $height != 5} {
            lappend problems [format "pin %s box is %g by %g, not 5 by 5" \
                                  $pin $width $height]
        }
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {$x >= $bx1 && $x <= $bx2 && $y >= $by1 && $y <= $by2} {
            lappend problems "pin $pin box centre [point $x $y] is not\
                outside the body"
        }

        # Lead from the box centre
        set found 0
        foreach lead [dict get $symbol leads] {
            lassign $lead ax ay bx by
            if {$ax == $x && $ay == $y} {
                lassign [list $bx $by] ex ey
            } elseif {$bx == $x && $by == $y} {
                lassign [list $ax $ay] ex ey
            } else {
                continue
            }
            set found 1
            if {$ex != $x && $ey != $y} {
                lappend problems "pin $pin lead from [point $x $y] to\
                    [point $ex $ey] is not straight"
            } elseif {![on_edge $ex $ey $body]} {
                lappend problems "pin $pin lead from [point $x $y] ends at\
                    [point $ex $ey], off the body edge"
            } elseif {[reaches $x $ex $bx1 $bx2] && [reaches $y $ey $by1 $by2]} {
                lappend problems "pin $pin lead from [point $x $y] crosses\
                    the body"
            }
        }
        if {!$found} {
            lappend problems "pin $pin has no lead from [point $x $y]"
        }
    }
    return $problems
}

# Name, direction and body side of each pin box
proc pin_table {path} {
    set symbol [read_symbol $path]
    lassign [dict get $symbol body] bx1 by1 bx2 by2
    lmap box [dict get $symbol boxes] {
        lassign $box x1 y1 x2 y2 attributes
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set side [expr {$x < $bx1 ? "left" : $x > $bx2 ? "right"
                        : $y < $by1 ? "top" : $y > $by2 ? "bottom" : "inside"}]
        list [attribute $attributes name] [attribute $attributes dir] $side
    }
}

# Writes the symbol of a cell and gives its path
proc symbol_of {size cell} {
    set directory [file join $::work symbols $size]
    file mkdir $directory
    set path [file join $directory $cell.sym]
    ::munvik::xschem::write_symbol [description_of $size $cell] $path
    return $path
}

set number 0
foreach size $sizes {
    foreach cell {input_pair sink_mirror} {
        test xschem-9.[incr number] "$size $cell pin boxes 5 by 5 on lead ends" \
        -body {
            pin_problems [symbol_of $size $cell]
        } -result {}
    }
}

test xschem-9.5 "input_pair pin names, directions and sides" -body {
    pin_table [symbol_of small_sizing input_pair]
} -result [list {inp in left} {inn in left} {fold_p out right} \
    {fold_n out right} {tail inout right} {vss inout right}]

test xschem-9.6 "sink_mirror pin names, directions and sides" -body {
    pin_table [symbol_of small_sizing sink_mirror]
} -result [list {fold_p out right} {fold_n out right} {vbn in left} \
    {reference out right} {vss inout right}]

test xschem-9.7 "each pin fault of a crafted symbol is told" -body {
    pin_problems [file join $cases xschem faulty_pins.sym]
} -result [list \
    "pin flat box is 5 by 0, not 5 by 5" \
    "pin unled has no lead from (100, -30)" \
    "pin across lead from (100, -10) crosses the body" \
    "pin inboard box centre (80, 10) is not outside the body" \
    "pin inboard lead from (80, 10) ends at (100, 10), off the body edge" \
    "pin short lead from (100, 30) ends at (90, 30), off the body edge"]

test xschem-9.8 "a symbol without pin boxes fails" -body {
    set path [file join $work no_pins.sym]
    set lines [split [read_text [symbol_of small_sizing input_pair]] \n]
    set channel [open $path w]
    puts -nonewline $channel [join [lsearch -all -inline -not -glob $lines {B *}] \n]
    close $channel
    pin_problems $path
} -returnCodes error -match glob -result {symbol */no_pins.sym holds no pin box}

test xschem-9.9 "a missing symbol fails" -body {
    pin_problems [file join $work absent_cell.sym]
} -returnCodes error -match glob -result {couldn't open "*absent_cell.sym"*}

# ------------------------------------------------------------------------------
#  Cleanup
# ------------------------------------------------------------------------------

set failed [expr {$::tcltest::numTests(Failed) > 0}]
if {!$failed} {
    file delete -force $work
}
cleanupTests
