# ==============================================================================
#  spice.tcl   Netlist reader, finger tables and ngspice runs
# ==============================================================================
# Every card of a netlist is placed or the reader fails, so a device that was
# not understood is never left out of a count.

namespace eval ::spice {
    # kit subcircuit names and the short model names of the cell descriptions
    variable models [dict create \
        sky130_fd_pr__nfet_01v8  nfet_01v8 \
        sky130_fd_pr__pfet_01v8  pfet_01v8]

    variable corner   tt
}

# ------------------------------------------------------------------------------
#  Netlist cards
# ------------------------------------------------------------------------------

proc ::spice::read_text {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Joins continuation lines and drops comments and blank lines. Returns a list
# of line number and card pairs.
proc ::spice::cards {text} {
    set cards  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[string match +* $line]} {
            if {![llength $cards]} {
                error "line $number continues no card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && ![string match {\**} $line]} {
            lappend cards [list $number $line]
        }
    }
    return $cards
}

# Splits a card into words. A parameter value may be quoted or braced and
# hold spaces, as in the kit symbol's ad='int((nf+1)/2) * W/nf * 0.29'.
proc ::spice::words {card} {
    set pattern {[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^\}]*\}|[^\s'"\{]+)|\S+}
    regexp -all -inline $pattern $card
}

proc ::spice::parameter {word} {
    regexp {^([^\s=]+)=(.+)$} $word -> key value
    list [string tolower $key] $value
}

# ------------------------------------------------------------------------------
#  Netlist reader
# ------------------------------------------------------------------------------
# Returns a dict: name, ports, devices (each a dict of name, model, drain,
# gate, source, body, parameters and line) and parasitics (count of C and R
# cards). Fails on any card it cannot place.

proc ::spice::parse {path} {
    variable models
    set text [read_text $path]

    set name      ""
    set ports     {}
    set devices   {}
    set parasitic 0
    set state     before

    foreach entry [cards $text] {
        lassign $entry number card
        set where "$path line $number"
        set words [words $card]
        set first [string tolower [lindex $words 0]]

        # nodes and model, then parameters
        set positional {}
        set parameters [dict create]
        foreach word $words {
            if {[string first = $word] > 0} {
                lassign [parameter $word] key value
                dict set parameters $key $value
            } elseif {[dict size $parameters]} {
                error "$where is not parsed, word '$word' follows the\
                       parameters: $card"
            } else {
                lappend positional $word
            }
        }

        switch -glob -- $first {
            .subckt {
                if {$state ne "before"} {
                    error "$where opens a second .subckt: $card"
                }
                if {[dict size $parameters] || [llength $positional] < 2} {
                    error "$where is not parsed: $card"
                }
                set name  [lindex $positional 1]
                set ports [lrange $positional 2 end]
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    error "$where closes no .subckt: $card"
                }
                set state after
            }
            .end {
                if {$state ne "after"} {
                    error "$where ends the netlist inside or before the\
                           .subckt: $card"
                }
            }
            x* {
                if {$state ne "inside"} {
                    error "$where is a device outside the .subckt: $card"
                }
                set model [lindex $positional end]
                if {[llength $positional] != 6 || ![dict exists $models $model]} {
                    error "$where is not parsed as a kit transistor with four\
                           terminals: $card"
                }
                lassign $positional device drain gate source body
                lappend devices [dict create name $device \
                    model [dict get $models $model] drain $drain gate $gate \
                    source $source body $body parameters $parameters \
                    line $number]
            }
            c* - r* {
                if {$state ne "inside" || [llength $positional] != 4
                    || [dict size $parameters]} {
                    error "$where is not parsed as a parasitic: $card"
                }
                incr parasitic
            }
            default {
                error "$where is not parsed: $card"
            }
        }
    }

    if {$state eq "before"} {
        error "netlist $path holds no .subckt"
    }
    if {$state eq "inside"} {
        error "netlist $path has no .ends"
    }
    dict create name $name ports $ports devices $devices parasitics $parasitic
}

# ------------------------------------------------------------------------------
#  Finger tables
# ------------------------------------------------------------------------------

proc ::spice::number {what value} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

proc ::spice::whole {what value} {
    if {![string is double -strict $value] || $value < 1
        || $value != round($value)} {
        error "$what '$value' is not a positive whole number"
    }
    return [expr {int(round($value))}]
}

# Finger width, length and finger count of one device. The count is m times
# nf, as ngspice simulates it. The kit's mult parameter only scales mismatch,
# so a mult that differs from m is an error rather than a count.
proc ::spice::fingers {device} {
    set parameters [dict get $device parameters]
    set what "device [dict get $device name] on line [dict get $device line]"
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$what has no $key"
        }
    }
    set width  [number "$what w" [dict get $parameters w]]
    set length [number "$what l" [dict get $parameters l]]
    set nf 1
    set m  1
    if {[dict exists $parameters nf]} {
        set nf [whole "$what nf" [dict get $parameters nf]]
    }
    if {[dict exists $parameters m]} {
        set m [whole "$what m" [dict get $parameters m]]
    }
    if {[dict exists $parameters mult]} {
        set mult [whole "$what mult" [dict get $parameters mult]]
        if {$mult != $m} {
            error "$what has mult=$mult but m=$m"
        }
    }
    list [expr {double($width) / $nf}] $length [expr {$m * $nf}]
}

# The net of a node: Magic's RC extraction names a net's other pieces
# NET__PIECE, and every piece belongs to NET.
proc ::spice::net_of {node} {
    set cut [string first __ $node]
    if {$cut > 0} {
        return [string range $node 0 [expr {$cut - 1}]]
    }
    return $node
}

# Counts fingers by model, finger width, length and nets. Drain and source
# are interchangeable, so the key holds them sorted.
proc ::spice::finger_table {netlist} {
    set table [dict create]
    foreach device [dict get $netlist devices] {
        lassign [fingers $device] width length count
        set channel [lsort [list [net_of [dict get $device drain]] \
                                [net_of [dict get $device source]]]]
        set key [list [dict get $device model] [format %.6g $width] \
                     [format %.6g $length] $channel \
                     [net_of [dict get $device gate]] \
                     [net_of [dict get $device body]]]
        dict incr table $key $count
    }
    return $table
}

proc ::spice::describe_key {key} {
    lassign $key model width length channel gate body
    format "%s w=%s l=%s drain/source %s gate %s body %s" \
        $model $width $length [join $channel /] $gate $body
}

# Lists every key whose counts differ, empty when the tables agree.
proc ::spice::compare_tables {schematic extracted} {
    set differences {}
    set keys [lsort -unique [concat [dict keys $schematic] [dict keys $extracted]]]
    foreach key $keys {
        set drawn 0
        set found 0
        if {[dict exists $schematic $key]} {
            set drawn [dict get $schematic $key]
        }
        if {[dict exists $extracted $key]} {
            set found [dict get $extracted $key]
        }
        if {$drawn != $found} {
            lappend differences "[describe_key $key]: schematic $drawn,\
                                 extracted $found"
        }
    }
    return $differences
}

# ------------------------------------------------------------------------------
#  Multi-finger form
# ------------------------------------------------------------------------------
# Rewrites each device of a netlist as one instance of total width with nf
# set to its finger count, and returns the .subckt text.

proc ::spice::multi_finger {path} {
    set netlist [parse $path]
    set devices [dict create]
    foreach device [dict get $netlist devices] {
        dict set devices [dict get $device line] $device
    }

    set lines {}
    foreach entry [cards [read_text $path]] {
        lassign $entry number card
        if {[string tolower [lindex [words $card] 0]] eq ".end"} {
            continue
        }
        if {![dict exists $devices $number]} {
            lappend lines $card
            continue
        }
        lassign [fingers [dict get $devices $number]] width length count
        set words {}
        set seen  {}
        foreach word [words $card] {
            if {[string first = $word] > 0} {
                lassign [parameter $word] key value
                switch -- $key {
                    w       { set word "W=[format %.6g [expr {$width * $count}]]" }
                    nf      { set word "nf=$count" }
                    m       { set word "m=1" }
                    mult    { set word "mult=1" }
                }
                lappend seen $key
            }
            lappend words $word
        }
        if {"nf" ni $seen} {
            lappend words "nf=$count"
        }
        lappend lines [join $words]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

# The lines from .subckt to .ends of a netlist file, as written.
proc ::spice::subckt_text {path} {
    parse $path
    set lines {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$first eq ".ends"} {
            break
        }
    }
    return [join $lines \n]
}

# Title, models and the cell with a voltage source on every port, the driven
# port carrying a 1 V AC source as well.
proc ::spice::deck_head {title subckt cell ports biases {driven ""}} {
    variable corner
    set lines [list "* $title" ".lib \"[::munvik::tables::library]\" $corner" ".temp 27" "" $subckt ""]
    lappend lines "Xcell $ports $cell"
    foreach port $ports {
        if {![dict exists $biases $port]} {
            error "deck $title sets no bias on port $port"
        }
        set line "V$port $port 0 [dict get $biases $port]"
        if {$port eq $driven} {
            append line " ac 1"
        }
        lappend lines $line
    }
    return $lines
}

# An operating-point deck that prints the current of each probed source as
# 'i(vNET) = VALUE'.
proc ::spice::deck {title subckt cell ports biases probes} {
    set lines [deck_head $title $subckt $cell $ports $biases]
    lappend lines "" .control "set num_threads=1" op
    foreach probe $probes {
        if {$probe ni $ports} {
            error "deck $title probes $probe, which is not a port"
        }
        lappend lines "print i(v$probe)"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# A deck that drives one port at 1 MHz, every port held at its bias, and
# prints the port's capacitance as 'c_PORT = VALUE' in F.
proc ::spice::capacitance_deck {title subckt cell ports biases port} {
    if {$port ni $ports} {
        error "deck $title drives $port, which is not a port"
    }
    set lines [deck_head $title $subckt $cell $ports $biases $port]
    lappend lines "" .control "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let c_$port = -imag(i(v$port)) / (2 * pi * 1e6)" "print c_$port" \
        .endc .end
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  ngspice runs
# ------------------------------------------------------------------------------
# Runs go through the package's runner. The kit mode copies the kit's init
# file beside the deck, under which ngspice splits a device with nf into its
# fingers. The plain mode runs without it, from an init file of one comment,
# so a .spiceinit in HOME reaches neither.

# Runs decks side by side. Each entry of runs is a dict of folder, mode (kit
# or plain), text and either probes (ports whose source current the deck
# prints) or printed (a dict from key to printed name); the result maps each
# folder to {ok VALUES} or {error MESSAGE}, VALUES a dict from key to value.
proc ::spice::run_all {runs} {
    set pool {}
    set keys [dict create]
    foreach run $runs {
        set folder [dict get $run folder]
        if {[dict exists $run printed]} {
            set printed [dict get $run printed]
        } else {
            set printed [dict create]
            foreach probe [dict get $run probes] {
                dict set printed $probe "i(v$probe)"
            }
        }
        switch -- [dict get $run mode] {
            kit     { set init kit }
            plain   { set init none }
            default { error "no ngspice mode named [dict get $run mode]" }
        }
        dict set keys $folder $printed
        lappend pool [dict create name $folder folder $folder \
            text [dict get $run text] values [dict values $printed] init $init]
    }

    set results [dict create]
    if {[catch {::munvik::ngspice::run_pool $pool} outcome]} {
        foreach run $runs {
            dict set results [dict get $run folder] [list error $outcome]
        }
        return $results
    }
    dict for {folder result} $outcome {
        if {[dict get $result state] ne "ok"} {
            dict set results $folder [list error [dict get $result message]]
            continue
        }
        set values [dict create]
        dict for {key name} [dict get $keys $folder] {
            dict set values $key [dict get $result values $name]
        }
        dict set results $folder [list ok $values]
    }
    return $results
}

# ------------------------------------------------------------------------------
#  Current comparison
# ------------------------------------------------------------------------------

# Relative difference of a current against its reference. A reference below
# floor amperes cannot be compared and fails.
proc ::spice::difference {reference value {floor 1e-9}} {
    if {abs($reference) < $floor} {
        error "reference current $reference A is below $floor A"
    }
    expr {abs($value - $reference) / abs($reference)}
}
