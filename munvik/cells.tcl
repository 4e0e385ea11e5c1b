# ==============================================================================
#  cells.tcl   Device lists and nets of the group cells
# ==============================================================================
# A size file is a Tcl script that sets the dict `sizing`, keyed by cell and
# then by device role. Each role holds model, width, length and fingers. A cell
# description built here is read by the schematic writer and the layout
# emitters alike, so both draw the same devices on the same nets.

namespace eval ::munvik::cells {
    namespace export load_sizing describe names

    variable builders [dict create \
        input_pair  ::munvik::cells::input_pair \
        sink_mirror ::munvik::cells::sink_mirror]
}

# ------------------------------------------------------------------------------
#  Size file
# ------------------------------------------------------------------------------

proc ::munvik::cells::load_sizing {path} {
    if {![file readable $path]} {
        error "size file $path cannot be read"
    }
    set interp [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$interp eval $text} message]} {
            error "size file $path does not evaluate: $message"
        }
        if {![$interp eval {info exists sizing}]} {
            error "size file $path sets no dict named sizing"
        }
        set sizing [$interp eval {set sizing}]
    } finally {
        interp delete $interp
    }
    if {[catch {dict size $sizing}]} {
        error "size file $path: sizing is not a dict"
    }
    dict for {cell roles} $sizing {
        if {[catch {dict size $roles}]} {
            error "size file $path: cell $cell is not a dict of roles"
        }
        dict for {role device} $roles {
            check_device $path $cell $role $device
        }
    }
    return $sizing
}

proc ::munvik::cells::check_device {path cell role device} {
    foreach key {model width length fingers} {
        if {[catch {dict get $device $key} value]} {
            error "size file $path: $cell $role has no $key"
        }
    }
    if {[dict get $device model] ni {nfet_01v8 pfet_01v8}} {
        error "size file $path: $cell $role has model\
               [dict get $device model], not nfet_01v8 or pfet_01v8"
    }
    foreach key {width length} {
        set value [dict get $device $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "size file $path: $cell $role $key '$value' is not a\
                   positive number"
        }
    }
    set fingers [dict get $device fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "size file $path: $cell $role fingers '$fingers' is not a\
               positive whole number"
    }
}

proc ::munvik::cells::role {sizing cell role} {
    if {![dict exists $sizing $cell $role]} {
        error "sizing holds no $cell $role"
    }
    return [dict get $sizing $cell $role]
}

# ------------------------------------------------------------------------------
#  Cell descriptions
# ------------------------------------------------------------------------------
# A description is a dict:
#   ports    port names in subcircuit order
#   devices  list of device dicts: name model width length fingers
#            drain gate source body, where fingers counts fingers of one
#            width each (the schematic multiplies one, the layout paints all)
#   dummies  dict: model width length fingers net (drain, gate, source and
#            body all on net)
#   rows     list of rows, each a list of unit letters, a unit being two
#            fingers of one device around their drain (the letter D stands
#            for two dummy fingers)
#   letters  dict from unit letter to device name

proc ::munvik::cells::names {} {
    variable builders
    return [dict keys $builders]
}

proc ::munvik::cells::describe {sizing cell} {
    variable builders
    if {![dict exists $builders $cell]} {
        error "no cell named $cell; cells are [join [dict keys $builders] {, }]"
    }
    return [[dict get $builders $cell] $sizing]
}

proc ::munvik::cells::units {cell role device quantum} {
    set fingers [dict get $device fingers]
    if {$fingers % $quantum != 0} {
        error "$cell $role has $fingers fingers, not a multiple of $quantum"
    }
    return [expr {$fingers / 2}]
}

proc ::munvik::cells::device {name spec drain gate source body} {
    dict create name $name model [dict get $spec model] \
        width [dict get $spec width] length [dict get $spec length] \
        fingers [dict get $spec fingers] \
        drain $drain gate $gate source $source body $body
}

# ------------------------------------------------------------------------------
#  Input pair
# ------------------------------------------------------------------------------
# Common centroid in two rows, ABBA over BAAB, repeated along the row. Each
# letter is a unit of two fingers, so a side needs a multiple of 8 fingers.

proc ::munvik::cells::input_pair {sizing} {
    set pair [role $sizing input_pair pair]
    if {[dict get $pair model] ne "pfet_01v8"} {
        error "input_pair pair must be pfet_01v8"
    }
    set units [units input_pair pair $pair 8]
    set groups [expr {$units / 4}]

    set top    [lrepeat $groups A B B A]
    set bottom [lrepeat $groups B A A B]

    dict create \
        name    input_pair \
        ports   {inp inn fold_p fold_n tail vss} \
        devices [list \
            [device pair_p $pair fold_p inp tail tail] \
            [device pair_n $pair fold_n inn tail tail]] \
        dummies [dict create model pfet_01v8 width [dict get $pair width] \
                     length [dict get $pair length] fingers 4 net tail] \
        rows    [list $top $bottom] \
        letters {A pair_p B pair_n}
}

# ------------------------------------------------------------------------------
#  Sink mirror
# ------------------------------------------------------------------------------
# Two rows interdigitated ABAB over BABA, the reference unit in the middle of
# the top row over a dummy unit, so that both sinks and the reference share
# one centroid. Each sink needs a multiple of 4 fingers, the reference 2.
# The reference drain is a port of its own, so that the bias cell's
# low-voltage cascode can hold it at the sinks' drain voltage.

proc ::munvik::cells::sink_mirror {sizing} {
    set sink      [role $sizing sink_mirror sink]
    set reference [role $sizing sink_mirror reference]
    foreach {role spec} [list sink $sink reference $reference] {
        if {[dict get $spec model] ne "nfet_01v8"} {
            error "sink_mirror $role must be nfet_01v8"
        }
    }
    if {[dict get $reference fingers] != 2} {
        error "sink_mirror reference must have 2 fingers"
    }
    if {[dict get $reference length] != [dict get $sink length]
        || [dict get $reference width] != [dict get $sink width]} {
        error "sink_mirror reference must have the sinks' width and length"
    }
    set units [units sink_mirror sink $sink 4]
    set half  [expr {$units / 2}]

    set top    [linsert [lrepeat $half A B] $half R]
    set bottom [linsert [lrepeat $half B A] $half D]

    dict create \
        name    sink_mirror \
        ports   {fold_p fold_n vbn reference vss} \
        devices [list \
            [device sink_p    $sink      fold_p    vbn vss vss] \
            [device sink_n    $sink      fold_n    vbn vss vss] \
            [device reference $reference reference vbn vss vss]] \
        dummies [dict create model nfet_01v8 width [dict get $sink width] \
                     length [dict get $sink length] fingers 6 net vss] \
        rows    [list $top $bottom] \
        letters {A sink_p B sink_n R reference}
}
