# ==============================================================================
#  xschem.tcl   Cell schematics, symbols and netlists in xschem
# ==============================================================================
# Every device is drawn as one instance of the kit's single 5 um finger with
# mult set to its finger count, which is how LVS counts the extracted fingers.
# A total width with nf simulates like those fingers only under the kit's
# .spiceinit (ngbehavior=hsa). Without it ngspice gives such a device more
# current, 55% more for nfet_01v8 at L = 0.15 um and VGS = 0.6 V.

namespace eval ::munvik::xschem {
    namespace export write_cell write_schematic write_symbol netlist

    # xschem command prefix, a list so that tests can stand in a script
    variable program xschem
    variable version 3.4.7

    # kit symbols and terminal offsets at rotation 0
    variable kit [dict create \
        pfet_01v8 {symbol sky130_fd_pr/pfet_01v8.sym
                   drain {20 30}   gate {-20 0}   source {20 -30}   body {20 0}} \
        nfet_01v8 {symbol sky130_fd_pr/nfet_01v8.sym
                   drain {20 -30}  gate {-20 0}   source {20 30}    body {20 0}}]

    # drawing pitches and stubs
    variable drawing [dict create \
        port_pitch      40 \
        device_first    280 \
        device_pitch    280 \
        device_row      60 \
        instance_first  400 \
        instance_pitch  440 \
        stub            40 \
        symbol_pitch    20 \
        symbol_half     80 \
        symbol_lead     20]

    variable terminals {drain gate source body}
}

# ------------------------------------------------------------------------------
#  Description check
# ------------------------------------------------------------------------------

proc ::munvik::xschem::check_name {what value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "cell description: $what '$value' is not a plain name"
    }
}

proc ::munvik::xschem::check_size {what spec} {
    variable kit
    foreach key {model width length fingers} {
        if {![dict exists $spec $key]} {
            error "cell description: $what has no $key"
        }
    }
    if {![dict exists $kit [dict get $spec model]]} {
        error "cell description: $what has model '[dict get $spec model]',\
               not one of [join [dict keys $kit] {, }]"
    }
    foreach key {width length} {
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "cell description: $what $key '$value' is not a positive\
                   number"
        }
    }
    set fingers [dict get $spec fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "cell description: $what fingers '$fingers' is not a positive\
               whole number"
    }
}

proc ::munvik::xschem::check_description {description} {
    variable terminals
    if {[catch {dict size $description}]} {
        error "cell description is not a dict"
    }
    if {[dict exists $description instances]} {
        return [check_top $description]
    }
    foreach key {name ports devices dummies} {
        if {![dict exists $description $key]} {
            error "cell description has no $key"
        }
    }
    set cell [dict get $description name]
    check_name "cell name" $cell
    check_ports $description

    set devices [dict get $description devices]
    if {[catch {llength $devices} count] || $count == 0} {
        error "cell description: $cell has no devices"
    }
    set names {}
    foreach device $devices {
        if {[catch {dict size $device}] || ![dict exists $device name]} {
            error "cell description: $cell has a device that is not a dict\
                   with a name"
        }
        set name [dict get $device name]
        check_name "$cell device" $name
        if {$name in $names || $name eq "dummy"} {
            error "cell description: $cell device name $name is taken"
        }
        lappend names $name
        check_size "$cell $name" $device
        foreach terminal $terminals {
            if {![dict exists $device $terminal]} {
                error "cell description: $cell $name has no $terminal"
            }
            check_name "$cell $name $terminal net" [dict get $device $terminal]
        }
    }

    set dummies [dict get $description dummies]
    if {[catch {dict size $dummies} count]} {
        error "cell description: $cell dummies is not a dict"
    }
    if {$count > 0} {
        check_size "$cell dummies" $dummies
        if {![dict exists $dummies net]} {
            error "cell description: $cell dummies has no net"
        }
        check_name "$cell dummy net" [dict get $dummies net]
    }
}

proc ::munvik::xschem::check_ports {description} {
    set cell  [dict get $description name]
    set ports [dict get $description ports]
    if {[catch {llength $ports} count] || $count == 0} {
        error "cell description: $cell has no ports"
    }
    foreach port $ports {
        check_name "$cell port" $port
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "cell description: $cell names a port twice in {$ports}"
    }
}

# A top cell holds instances of described cells, and every port of an
# instance is wired to the net of the same name.
proc ::munvik::xschem::check_top {description} {
    foreach key {name ports instances} {
        if {![dict exists $description $key]} {
            error "cell description has no $key"
        }
    }
    set cell [dict get $description name]
    check_name "cell name" $cell
    check_ports $description

    set instances [dict get $description instances]
    if {[catch {llength $instances} count] || $count == 0} {
        error "cell description: $cell has no instances"
    }
    set names {}
    set nets  {}
    foreach instance $instances {
        if {[catch {dict size $instance}] || ![dict exists $instance name]
            || ![dict exists $instance description]} {
            error "cell description: $cell has an instance that is not a\
                   dict with a name and a description"
        }
        set name [dict get $instance name]
        check_name "$cell instance" $name
        if {$name in $names} {
            error "cell description: $cell instance name $name is taken"
        }
        lappend names $name
        set child [dict get $instance description]
        check_description $child
        if {[dict get $child name] eq $cell} {
            error "cell description: $cell places itself"
        }
        lappend nets {*}[dict get $child ports]
    }
    foreach port [dict get $description ports] {
        if {$port ni $nets} {
            error "cell description: $cell port $port reaches no instance"
        }
    }
}

# ------------------------------------------------------------------------------
#  Text helpers
# ------------------------------------------------------------------------------

proc ::munvik::xschem::number {value} {
    format %.6g $value
}

proc ::munvik::xschem::header {file} {
    variable version
    set rule [string repeat = 78]
    return [join [list \
        "v \{xschem version=$version file_version=1.2" \
        "* $rule" \
        "*  $file   Generated by munvik/xschem.tcl from the size file" \
        "* $rule" \
        "* Do not edit. Rebuild it with munvik schematic." \
        "\}" \
        "G {}"] \n]
}

# ------------------------------------------------------------------------------
#  Port directions
# ------------------------------------------------------------------------------
# A port on gates alone is an input and one on drains alone an output. Every
# other port, and one that reaches no device, is drawn as inout. A port of a
# top cell takes the kind that the pins on its net share.

proc ::munvik::xschem::port_kind {description port} {
    variable terminals
    if {[dict exists $description instances]} {
        set seen {}
        foreach instance [dict get $description instances] {
            set child [dict get $instance description]
            if {$port in [dict get $child ports]} {
                lappend seen [port_kind $child $port]
            }
        }
        set seen [lsort -unique $seen]
        if {$seen in {ipin opin}} {
            return $seen
        }
        return iopin
    }
    set seen {}
    foreach device [dict get $description devices] {
        foreach terminal $terminals {
            if {[dict get $device $terminal] eq $port} {
                lappend seen $terminal
            }
        }
    }
    set seen [lsort -unique $seen]
    if {$seen eq "gate"} {
        return ipin
    }
    if {$seen eq "drain"} {
        return opin
    }
    return iopin
}

# ------------------------------------------------------------------------------
#  Schematic
# ------------------------------------------------------------------------------

proc ::munvik::xschem::instance {x y spec name nets} {
    variable kit
    variable drawing
    variable terminals
    set model  [dict get $spec model]
    set symbol [dict get $kit $model symbol]
    set stub   [dict get $drawing stub]

    set lines {}
    lappend lines "C {$symbol} $x $y 0 0 \{name=M$name"
    lappend lines "L=[number [dict get $spec length]]"
    lappend lines "W=[number [dict get $spec width]]"
    lappend lines "nf=1"
    lappend lines "mult=[dict get $spec fingers]"
    lappend lines "model=$model"
    lappend lines "spiceprefix=X"
    lappend lines "\}"

    # wire stub and label per terminal
    foreach terminal $terminals net $nets {
        lassign [dict get $kit $model $terminal] dx dy
        set x0 [expr {$x + $dx}]
        set y0 [expr {$y + $dy}]
        switch -- $terminal {
            gate    {set x1 [expr {$x0 - $stub}]; set y1 $y0; set flip 0}
            body    {set x1 [expr {$x0 + $stub}]; set y1 $y0; set flip 1}
            default {
                set x1 $x0
                set y1 [expr {$dy < 0 ? $y0 - $stub : $y0 + $stub}]
                set flip 1
            }
        }
        lappend lines "N $x0 $y0 $x1 $y1 {lab=$net}"
        lappend lines "C {devices/lab_pin.sym} $x1 $y1 0 $flip\
                       {name=l_${name}_$terminal sig_type=std_logic lab=$net}"
    }
    return $lines
}

# Group symbols in a row, each pin led out to a label of its net
proc ::munvik::xschem::placements {description} {
    variable drawing
    set stub [dict get $drawing stub]
    set x    [dict get $drawing instance_first]
    set lines {}
    foreach instance [dict get $description instances] {
        set name  [dict get $instance name]
        set child [dict get $instance description]
        lappend lines "C {[dict get $child name].sym} $x 0 0 0 {name=$name}"
        dict for {port place} [dict get [pin_places $child] pins] {
            lassign $place sign y
            set x0 [expr {$x + $sign * ([dict get $drawing symbol_half]
                                        + [dict get $drawing symbol_lead])}]
            set x1 [expr {$x0 + $sign * $stub}]
            set y  [number $y]
            set flip [expr {$sign > 0}]
            lappend lines "N $x0 $y $x1 $y {lab=$port}"
            lappend lines "C {devices/lab_pin.sym} $x1 $y 0 $flip\
                           {name=l_${name}_$port sig_type=std_logic lab=$port}"
        }
        incr x [dict get $drawing instance_pitch]
    }
    return $lines
}

proc ::munvik::xschem::write_schematic {description path} {
    variable drawing
    variable terminals
    check_description $description
    set cell [dict get $description name]

    set lines [list [header $cell.sch] "K {}" "V {}" "S {}" "E {}"]

    # ports
    set y 0
    set index 0
    foreach port [dict get $description ports] {
        set kind [port_kind $description $port]
        lappend lines "C {devices/$kind.sym} 0 $y 0 0 {name=p[incr index] lab=$port}"
        incr y [dict get $drawing port_pitch]
    }

    if {[dict exists $description instances]} {
        lappend lines {*}[placements $description]
        ::munvik::write_file $path [join $lines \n]\n
        return
    }

    # devices
    set x [dict get $drawing device_first]
    set y [dict get $drawing device_row]
    foreach device [dict get $description devices] {
        set nets {}
        foreach terminal $terminals {
            lappend nets [dict get $device $terminal]
        }
        lappend lines {*}[instance $x $y $device [dict get $device name] $nets]
        incr x [dict get $drawing device_pitch]
    }

    # dummies, every terminal on one net so that LVS drops them
    set dummies [dict get $description dummies]
    if {[dict size $dummies] > 0} {
        set net [dict get $dummies net]
        lappend lines {*}[instance $x $y $dummies dummy [list $net $net $net $net]]
    }

    ::munvik::write_file $path [join $lines \n]\n
}

# ------------------------------------------------------------------------------
#  Symbol
# ------------------------------------------------------------------------------
# Inputs on the left and the other ports on the right. The pin boxes follow
# the description's port order, which xschem takes as the .subckt order.

# Row count of the symbol, and the side (-1 left, 1 right) and height of
# each pin in port order
proc ::munvik::xschem::pin_places {description} {
    variable drawing
    set pitch [dict get $drawing symbol_pitch]
    set ports [dict get $description ports]

    set left  {}
    set right {}
    foreach port $ports {
        if {[port_kind $description $port] eq "ipin"} {
            lappend left $port
        } else {
            lappend right $port
        }
    }
    set rows [expr {max([llength $left], [llength $right], 1)}]
    set top  [expr {-$pitch * ($rows + 1) / 2.0}]

    set places [dict create]
    foreach port $ports {
        dict set places $port {}
    }
    foreach side {left right} sign {-1 1} {
        set index 0
        foreach port [set $side] {
            dict set places $port [list $sign [expr {$top + $pitch * ($index + 1)}]]
            incr index
        }
    }
    dict create rows $rows pins $places
}

proc ::munvik::xschem::write_symbol {description path} {
    variable drawing
    check_description $description
    set cell  [dict get $description name]
    set ports [dict get $description ports]

    set pitch [dict get $drawing symbol_pitch]
    set half  [dict get $drawing symbol_half]
    set lead  [dict get $drawing symbol_lead]

    set places [pin_places $description]
    set rows   [dict get $places rows]
    set top    [expr {-$pitch * ($rows + 1) / 2.0}]
    set bottom [expr {-$top}]

    set lines [list [header $cell.sym]]
    lappend lines "K \{type=subcircuit"
    lappend lines "format=\"@name @pinlist @symname\""
    lappend lines "template=\"name=x1\""
    lappend lines "\}"
    lappend lines "V {}" "S {}" "E {}"

    # outline
    set x0 [number -$half]
    set x1 [number $half]
    set y0 [number $top]
    set y1 [number $bottom]
    lappend lines "L 4 $x0 $y0 $x1 $y0 {}"
    lappend lines "L 4 $x1 $y0 $x1 $y1 {}"
    lappend lines "L 4 $x1 $y1 $x0 $y1 {}"
    lappend lines "L 4 $x0 $y1 $x0 $y0 {}"

    # leads, pin names and labels, the left side first
    set leads {}
    set boxes [dict create]
    foreach sign {-1 1} {
        dict for {port place} [dict get $places pins] {
            lassign $place side y
            if {$side != $sign} {
                continue
            }
            set edge [expr {$sign * $half}]
            set end  [expr {$sign * ($half + $lead)}]
            set kind [port_kind $description $port]
            set direction [dict get {ipin in opin out iopin inout} $kind]
            dict set boxes $port "B 5 [number [expr {$end - 2.5}]]\
                [number [expr {$y - 2.5}]] [number [expr {$end + 2.5}]]\
                [number [expr {$y + 2.5}]] {name=$port dir=$direction}"
            lappend leads "L 7 [number $end] [number $y] [number $edge] [number $y] {}"
            set text [expr {$edge - $sign * 5}]
            set flip [expr {$sign > 0}]
            lappend leads "T {$port} [number $text] [number [expr {$y - 5}]]\
                0 $flip 0.2 0.2 {}"
        }
    }
    foreach port $ports {
        lappend lines [dict get $boxes $port]
    }
    lappend lines {*}$leads
    lappend lines "T {@symname} $x0 [number [expr {$top - 25}]] 0 0 0.3 0.3 {}"
    lappend lines "T {@name} $x1 [number [expr {$top - 20}]] 0 1 0.2 0.2 {}"

    ::munvik::write_file $path [join $lines \n]\n
}

# ------------------------------------------------------------------------------
#  Cell views
# ------------------------------------------------------------------------------

proc ::munvik::xschem::write_cell {description directory} {
    check_description $description
    set cell [dict get $description name]
    file mkdir $directory
    write_schematic $description [file join $directory $cell.sch]
    write_symbol    $description [file join $directory $cell.sym]
}

# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------

proc ::munvik::xschem::symbol_pins {path} {
    set pins {}
    set channel [open $path r]
    try {
        foreach line [split [read $channel] \n] {
            if {[regexp {^B 5 .*\{.*name=([^ \}]+)} $line -> pin]} {
                lappend pins $pin
            }
        }
    } finally {
        close $channel
    }
    return $pins
}

# Instance names and symbols of a schematic, pins and labels left out
proc ::munvik::xschem::schematic_symbols {path} {
    set placed {}
    set channel [open $path r]
    try {
        foreach line [split [read $channel] \n] {
            if {[regexp {^C \{([^\}]+)\} .*\{name=([^ \}]+)} $line -> symbol name]
                && ![string match devices/* $symbol]} {
                lappend placed $name $symbol
            }
        }
    } finally {
        close $channel
    }
    return $placed
}

proc ::munvik::xschem::schematic_instances {path} {
    dict keys [schematic_symbols $path]
}

# Cells placed from the views folder, each with its symbol pins and its own
# instance names, the cells they place in turn included
proc ::munvik::xschem::schematic_children {path views} {
    set children [dict create]
    foreach symbol [dict values [schematic_symbols $path]] {
        if {[string first / $symbol] >= 0} {
            continue
        }
        set cell [file rootname $symbol]
        if {[dict exists $children $cell]} {
            continue
        }
        set schematic [file join $views $cell.sch]
        foreach view [list [file join $views $symbol] $schematic] {
            if {![file readable $view]} {
                error "xschem view $view cannot be read"
            }
        }
        dict set children $cell [list [symbol_pins [file join $views $symbol]] \
            [schematic_instances $schematic]]
        dict for {inner entry} [schematic_children $schematic $views] {
            dict set children $inner $entry
        }
    }
    return $children
}

# Joins continuation lines and returns the subcircuits (each a list of name,
# ports and instance names), the instances outside any subcircuit, the count
# of .ends lines and the lines that name a missing symbol.
proc ::munvik::xschem::read_netlist {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set subckts   {}
    set outside   {}
    set inside    0
    set ends      0
    set missing   {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            lappend subckts [list [lindex $words 1] $ports {}]
            set inside 1
        } elseif {$first eq ".ends"} {
            incr ends
            set inside 0
        } elseif {[string match {x*} $first]} {
            if {$inside} {
                set entry [lindex $subckts end]
                lset subckts end 2 [linsert [lindex $entry 2] end [lindex $words 0]]
            } else {
                lappend outside [lindex $words 0]
            }
        }
        if {[string match {*IS MISSING*} $card]} {
            lappend missing [string trim $card]
        }
    }
    dict create subckts $subckts outside $outside ends $ends missing $missing
}

# Holds one subcircuit to its symbol pins and schematic instances. A device
# is netlisted with the X prefix before its name, a subcircuit instance
# under its own name.
proc ::munvik::xschem::check_subckt {cell entry pins names} {
    lassign $entry name ports instances
    if {$ports ne $pins} {
        error "netlist of $cell has ports {$ports}, its symbol has {$pins}"
    }
    foreach name $names {
        if {![string match -nocase x* $name]} {
            set name X$name
        }
        if {$name ni $instances} {
            error "netlist of $cell has no instance $name"
        }
    }
    if {[llength $instances] != [llength $names]} {
        error "netlist of $cell has [llength $instances] instances, its\
               schematic [llength $names]"
    }
}

# The top subcircuit comes first, then one for each child cell, a dict from
# cell to its symbol pins and instance names.
proc ::munvik::xschem::check_netlist {cell text pins names {children {}}} {
    set netlist [read_netlist $text]
    set subckts [dict get $netlist subckts]
    set expected [expr {1 + [dict size $children]}]
    if {[llength $subckts] != $expected} {
        error "netlist of $cell holds [llength $subckts] .subckt lines, not\
               $expected"
    }
    set top [lindex $subckts 0]
    if {[lindex $top 0] ne $cell} {
        error "netlist of $cell defines .subckt [lindex $top 0]"
    }
    if {[dict get $netlist ends] != $expected} {
        if {$expected == 1} {
            error "netlist of $cell has no single .ends"
        }
        error "netlist of $cell has [dict get $netlist ends] .ends lines,\
               not $expected"
    }
    if {[llength [dict get $netlist missing]]} {
        error "netlist of $cell lacks symbols:\
               [join [dict get $netlist missing] {; }]"
    }
    if {[llength [dict get $netlist outside]]} {
        error "netlist of $cell has instances outside its subcircuits:\
               [join [dict get $netlist outside] {, }]"
    }
    check_subckt $cell $top $pins $names

    set defined [dict create]
    foreach entry [lrange $subckts 1 end] {
        set name [lindex $entry 0]
        if {![dict exists $children $name]} {
            error "netlist of $cell defines .subckt $name, which it places\
                   nowhere"
        }
        if {[dict exists $defined $name]} {
            error "netlist of $cell defines .subckt $name twice"
        }
        dict set defined $name 1
        lassign [dict get $children $name] child_pins child_names
        check_subckt $name $entry $child_pins $child_names
    }
}

proc ::munvik::xschem::netlist {cell views netlists} {
    variable program
    global env

    # a failed run leaves no older netlist standing
    set directory [file normalize $netlists]
    set final     [file join $directory $cell.spice]
    set partial   $cell.spice.[pid].part
    file delete $final

    # inputs
    set views     [file normalize $views]
    set schematic [file join $views $cell.sch]
    set symbol    [file join $views $cell.sym]
    foreach path [list $schematic $symbol] {
        if {![file readable $path]} {
            error "xschem view $path cannot be read"
        }
    }
    set children [schematic_children $schematic $views]
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's xschemrc cannot be found"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "kit xschemrc $rcfile cannot be read"
    }
    if {[auto_execok [lindex $program 0]] eq ""} {
        error "xschem program '[lindex $program 0]' is not on PATH"
    }
    if {![info exists env(HOME)]} {
        error "HOME is not set, and xschem needs HOME/.xschem"
    }

    # xschem fails when HOME has no .xschem folder
    file mkdir [file join $env(HOME) .xschem]
    file mkdir $directory

    # top_is_subckt writes the top level as a .subckt whose ports follow the
    # pins of the cell's own symbol
    set command [list {*}$program -n -s -q -x --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1; set spiceprefix 1} \
        -o $directory -N $partial $schematic]
    try {
        # xschem finds a group symbol beside the top schematic only from
        # the working folder, as the kit's library path does not hold it
        if {[catch {run_in $views $command} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set status "exit status [lindex $code 2]"
            } else {
                set status [lindex $code 0]
            }
            regsub {\n?child process exited abnormally$} $output {} output
            set output [string trim $output]
            if {$output eq ""} {
                set output "no output"
            }
            error "xschem failed on $schematic with $status: $output"
        }
        set path [file join $directory $partial]
        if {![file exists $path]} {
            error "xschem wrote no netlist of $cell from $schematic"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        check_netlist $cell $text [symbol_pins $symbol] \
            [schematic_instances $schematic] $children
        file rename -force $path $final
    } finally {
        file delete [file join $directory $partial]
    }
    return $final
}

proc ::munvik::xschem::run_in {folder command} {
    set saved [pwd]
    cd $folder
    try {
        exec {*}$command </dev/null 2>@1
    } finally {
        cd $saved
    }
}
