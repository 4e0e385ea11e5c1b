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
    foreach key {name ports devices dummies} {
        if {![dict exists $description $key]} {
            error "cell description has no $key"
        }
    }
    set cell [dict get $description name]
    check_name "cell name" $cell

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
# other port, and one that reaches no device, is drawn as inout.

proc ::munvik::xschem::port_kind {description port} {
    variable terminals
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

proc ::munvik::xschem::write_symbol {description path} {
    variable drawing
    check_description $description
    set cell  [dict get $description name]
    set ports [dict get $description ports]

    set pitch [dict get $drawing symbol_pitch]
    set half  [dict get $drawing symbol_half]
    set lead  [dict get $drawing symbol_lead]

    set left  {}
    set right {}
    foreach port $ports {
        if {[port_kind $description $port] eq "ipin"} {
            lappend left $port
        } else {
            lappend right $port
        }
    }
    set rows   [expr {max([llength $left], [llength $right], 1)}]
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

    # leads, pin names and labels
    set leads {}
    set boxes [dict create]
    foreach side {left right} sign {-1 1} {
        set index 0
        foreach port [set $side] {
            set y    [expr {$top + $pitch * ($index + 1)}]
            set edge [expr {$sign * $half}]
            set end  [expr {$sign * ($half + $lead)}]
            set kind [port_kind $description $port]
            set direction [dict get {ipin in opin out iopin inout} $kind]
            dict set boxes $port "B 5 [number [expr {$end - 2.5}]]\
                [number [expr {$y - 2.5}]] [number [expr {$end + 2.5}]]\
                [number [expr {$y + 2.5}]] {name=$port dir=$direction}"
            lappend leads "L 7 [number $end] [number $y] [number $edge] [number $y] {}"
            set text [expr {$edge - $sign * 5}]
            set flip [expr {$side eq "right"}]
            lappend leads "T {$port} [number $text] [number [expr {$y - 5}]]\
                0 $flip 0.2 0.2 {}"
            incr index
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

proc ::munvik::xschem::schematic_instances {path} {
    set names {}
    set channel [open $path r]
    try {
        foreach line [split [read $channel] \n] {
            if {[regexp {^C \{([^\}]+)\} .*\{name=([^ \}]+)} $line -> symbol name]
                && ![string match devices/* $symbol]} {
                lappend names $name
            }
        }
    } finally {
        close $channel
    }
    return $names
}

# Joins continuation lines and returns the .subckt ports, the instance names
# and the count of .ends lines.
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
    set instances {}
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
            lappend subckts [list [lindex $words 1] $ports]
        } elseif {$first eq ".ends"} {
            incr ends
        } elseif {[string match {x*} $first]} {
            lappend instances [lindex $words 0]
        }
        if {[string match {*IS MISSING*} $card]} {
            lappend missing [string trim $card]
        }
    }
    dict create subckts $subckts instances $instances ends $ends missing $missing
}

proc ::munvik::xschem::check_netlist {cell text pins names} {
    set netlist [read_netlist $text]
    set subckts [dict get $netlist subckts]
    if {[llength $subckts] != 1} {
        error "netlist of $cell holds [llength $subckts] .subckt lines, not 1"
    }
    lassign [lindex $subckts 0] name ports
    if {$name ne $cell} {
        error "netlist of $cell defines .subckt $name"
    }
    if {$ports ne $pins} {
        error "netlist of $cell has ports {$ports}, its symbol has {$pins}"
    }
    if {[dict get $netlist ends] != 1} {
        error "netlist of $cell has no single .ends"
    }
    if {[llength [dict get $netlist missing]]} {
        error "netlist of $cell lacks symbols:\
               [join [dict get $netlist missing] {; }]"
    }
    set instances [dict get $netlist instances]
    foreach name $names {
        if {"X$name" ni $instances} {
            error "netlist of $cell has no instance X$name"
        }
    }
    if {[llength $instances] != [llength $names]} {
        error "netlist of $cell has [llength $instances] instances, its\
               schematic [llength $names]"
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
    set schematic [file normalize [file join $views $cell.sch]]
    set symbol    [file normalize [file join $views $cell.sym]]
    foreach path [list $schematic $symbol] {
        if {![file readable $path]} {
            error "xschem view $path cannot be read"
        }
    }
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
        if {[catch {exec {*}$command </dev/null 2>@1} output options]} {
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
            [schematic_instances $schematic]
        file rename -force $path $final
    } finally {
        file delete [file join $directory $partial]
    }
    return $final
}
