# ==============================================================================
#  cells.tcl   Device lists and nets of the group cells
# ==============================================================================
# A size file is a Tcl script that sets the dict `sizing`, keyed by cell and
# then by device role. Each role holds model, width, length and fingers. A cell
# description built here is read by the schematic writer and the layout
# emitters alike, so both draw the same devices on the same nets.

namespace eval ::munvik::cells {
    namespace export load_sizing describe names

    # in build order, the groups ahead of the top cell that places them
    variable builders [dict create \
        input_pair     ::munvik::cells::input_pair \
        sink_mirror    ::munvik::cells::sink_mirror \
        cascodes       ::munvik::cells::cascodes \
        load_mirror    ::munvik::cells::load_mirror \
        tail_mirror    ::munvik::cells::tail_mirror \
        bias           ::munvik::cells::bias \
        folded_cascode ::munvik::cells::folded_cascode]

    # cells with a layout
    variable laid_out {input_pair sink_mirror}
}

# ------------------------------------------------------------------------------
#  Size file
# ------------------------------------------------------------------------------

proc ::munvik::cells::load_sizing {path} {
    set sizing [::munvik::script_dict $path "size file" sizing]
    dict for {cell roles} $sizing {
        if {[catch {dict size $roles}]} {
            error "size file $path: cell $cell is not a dict of roles"
        }
        dict for {role device} $roles {
            if {$role eq "rows"} {
                check_rows $path $cell $device
            } else {
                check_device $path $cell $role $device
            }
        }
    }
    return $sizing
}

# A cell may set its row count beside its roles. Rows come in pairs, so that
# every column of units holds both devices alike.
proc ::munvik::cells::check_rows {path cell rows} {
    if {![string is integer -strict $rows] || $rows < 2 || $rows % 2} {
        error "size file $path: $cell rows '$rows' is not an even count of\
               at least 2"
    }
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
    if {[dict exists $device current]} {
        set current [dict get $device current]
        if {![string is double -strict $current] || $current <= 0} {
            error "size file $path: $cell $role current '$current' is not a\
                   positive number"
        }
    }
}

proc ::munvik::cells::role {sizing cell role} {
    if {![dict exists $sizing $cell $role]} {
        error "sizing holds no $cell $role"
    }
    return [dict get $sizing $cell $role]
}

proc ::munvik::cells::row_count {sizing cell} {
    if {[dict exists $sizing $cell rows]} {
        return [dict get $sizing $cell rows]
    }
    return 2
}

# ------------------------------------------------------------------------------
#  Cell descriptions
# ------------------------------------------------------------------------------
# A description is a dict:
#   ports    port names in subcircuit order
#   devices  list of device dicts: name model width length fingers
#            drain gate source body current, where fingers counts fingers
#            of one width each (the schematic multiplies one, the layout
#            paints all) and current is the drain current in A, or empty
#            where the size file gives none
#   dummies  dict: model width length fingers net (drain, gate, source and
#            body all on net)
#   rows     list of rows, each a list of unit letters, a unit being two
#            fingers of one device around their drain (the letter D stands
#            for two dummy fingers)
#   letters  dict from unit letter to device name
# A group cell without a layout has no rows or letters and no dummies. The
# top cell has no devices either, but instances: list of dicts of name and
# description (that of a group cell, whose ports are also the top's nets).

# The cells with every view, or with `names schematic` all cells. The
# default stays the laid-out set, so that a layout run without cell names
# never reaches a cell that has no layout yet.
proc ::munvik::cells::names {{view layout}} {
    variable builders
    variable laid_out
    switch -- $view {
        layout    { return $laid_out }
        schematic { return [dict keys $builders] }
        default   { error "no cell view named $view; views are layout, schematic" }
    }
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
    set current ""
    if {[dict exists $spec current]} {
        set current [dict get $spec current]
    }
    dict create name $name model [dict get $spec model] \
        width [dict get $spec width] length [dict get $spec length] \
        fingers [dict get $spec fingers] \
        drain $drain gate $gate source $source body $body current $current
}

# ------------------------------------------------------------------------------
#  Input pair
# ------------------------------------------------------------------------------
# Common centroid, ABBA and BAAB rows in turn, repeated along each row. Each
# letter is a unit of two fingers, so a side needs a multiple of 4 fingers
# for each row.

proc ::munvik::cells::input_pair {sizing} {
    set pair [role $sizing input_pair pair]
    if {[dict get $pair model] ne "pfet_01v8"} {
        error "input_pair pair must be pfet_01v8"
    }
    set count  [row_count $sizing input_pair]
    set units  [units input_pair pair $pair [expr {4 * $count}]]
    set groups [expr {2 * $units / $count / 4}]

    set rows {}
    for {set row 0} {$row < $count} {incr row} {
        if {$row % 2} {
            lappend rows [lrepeat $groups B A A B]
        } else {
            lappend rows [lrepeat $groups A B B A]
        }
    }

    dict create \
        name    input_pair \
        ports   {inp inn fold_p fold_n tail vss} \
        devices [list \
            [device pair_p $pair fold_p inp tail tail] \
            [device pair_n $pair fold_n inn tail tail]] \
        dummies [dict create model pfet_01v8 width [dict get $pair width] \
                     length [dict get $pair length] \
                     fingers [expr {2 * $count}] net tail] \
        rows    $rows \
        letters {A pair_p B pair_n}
}

# ------------------------------------------------------------------------------
#  Sink mirror
# ------------------------------------------------------------------------------
# The sinks fill a checkerboard of units, so every row and every column holds
# as many units of one sink as of the other. The middle of the two inner rows
# is left to the reference and to dummy units, placed in pairs that mirror
# through the array's centre, so that both sinks and the reference share one
# centroid. The reference drain is a port of its own, so that the bias cell's
# low-voltage cascode can hold it at the sinks' drain voltage.

proc ::munvik::cells::sink_mirror {sizing} {
    set sink      [role $sizing sink_mirror sink]
    set reference [role $sizing sink_mirror reference]
    foreach {role spec} [list sink $sink reference $reference] {
        if {[dict get $spec model] ne "nfet_01v8"} {
            error "sink_mirror $role must be nfet_01v8"
        }
    }
    if {[dict get $reference length] != [dict get $sink length]
        || [dict get $reference width] != [dict get $sink width]} {
        error "sink_mirror reference must have the sinks' width and length"
    }
    set count  [row_count $sizing sink_mirror]
    set units  [units sink_mirror sink $sink 4]
    set chosen [units sink_mirror reference $reference 4]

    # Slots per row and the middle block of the inner rows
    set columns 2
    while {$count * $columns < 2 * $units + $chosen
           || ($count * $columns - 2 * $units) % 4} {
        incr columns 2
    }
    set block [expr {($count * $columns - 2 * $units) / 2}]
    set upper [expr {$count / 2 - 1}]
    set lower [expr {$count / 2}]
    set middle [expr {$columns / 2}]

    # Mirrored pairs of block slots, nearest the centre first
    set pairs {}
    for {set k 0} {$k < $block / 2} {incr k} {
        lappend pairs [list $upper [expr {$middle - 1 - $k}] \
                           $lower [expr {$middle + $k}]]
        lappend pairs [list $upper [expr {$middle + $k}] \
                           $lower [expr {$middle - 1 - $k}]]
    }
    set slots [dict create]
    foreach pair $pairs {
        lassign $pair row_a column_a row_b column_b
        set letter [expr {$chosen > 0 ? "R" : "D"}]
        dict set slots [list $row_a $column_a] $letter
        dict set slots [list $row_b $column_b] $letter
        if {$letter eq "R"} {
            incr chosen -2
        }
    }

    set rows {}
    set dummy_units 0
    for {set row 0} {$row < $count} {incr row} {
        set pattern {}
        for {set column 0} {$column < $columns} {incr column} {
            if {[dict exists $slots [list $row $column]]} {
                set letter [dict get $slots [list $row $column]]
                if {$letter eq "D"} {
                    incr dummy_units
                }
                lappend pattern $letter
            } elseif {($row + $column) % 2} {
                lappend pattern B
            } else {
                lappend pattern A
            }
        }
        lappend rows $pattern
    }

    dict create \
        name    sink_mirror \
        ports   {fold_p fold_n vbn reference vss} \
        devices [list \
            [device sink_p    $sink      fold_p    vbn vss vss] \
            [device sink_n    $sink      fold_n    vbn vss vss] \
            [device reference $reference reference vbn vss vss]] \
        dummies [dict create model nfet_01v8 width [dict get $sink width] \
                     length [dict get $sink length] \
                     fingers [expr {2 * $count + 2 * $dummy_units}] net vss] \
        rows    $rows \
        letters {A sink_p B sink_n R reference}
}

# ------------------------------------------------------------------------------
#  Cascodes
# ------------------------------------------------------------------------------

proc ::munvik::cells::cascodes {sizing} {
    set ncas [role $sizing cascodes ncas]
    dict create \
        name    cascodes \
        ports   {fold_p fold_n mirror_gate out vcn vss} \
        devices [list \
            [device ncas_p $ncas mirror_gate vcn fold_p vss] \
            [device ncas_n $ncas out         vcn fold_n vss]] \
        dummies {}
}

# ------------------------------------------------------------------------------
#  Load mirror
# ------------------------------------------------------------------------------
# Wide-swing cascode mirror, its gate taken from the cascode drain of the
# diode side

proc ::munvik::cells::load_mirror {sizing} {
    set top  [role $sizing load_mirror top]
    set pcas [role $sizing load_mirror pcas]
    dict create \
        name    load_mirror \
        ports   {mirror_gate out vcp vdd} \
        devices [list \
            [device top_p  $top  mirror_p    mirror_gate vdd      vdd] \
            [device top_n  $top  mirror_n    mirror_gate vdd      vdd] \
            [device pcas_p $pcas mirror_gate vcp         mirror_p vdd] \
            [device pcas_n $pcas out         vcp         mirror_n vdd]] \
        dummies {}
}

# ------------------------------------------------------------------------------
#  Tail mirror
# ------------------------------------------------------------------------------

proc ::munvik::cells::tail_mirror {sizing} {
    set tail  [role $sizing tail_mirror tail]
    set diode [role $sizing tail_mirror diode]
    dict create \
        name    tail_mirror \
        ports   {tail vbp vdd} \
        devices [list \
            [device tail       $tail  tail vbp vdd vdd] \
            [device tail_diode $diode vbp  vbp vdd vdd]] \
        dummies {}
}

# ------------------------------------------------------------------------------
#  Bias
# ------------------------------------------------------------------------------
# The reference current enters a diode, whose mirrors feed the PMOS tail
# diode and the PMOS cascode bias. The tail gate in turn sources the NMOS
# cascode bias and the sink diode, whose cascode holds the sink reference
# drain at the sinks' drain voltage.

proc ::munvik::cells::bias {sizing} {
    set devices {}
    foreach {name role drain gate source body} {
        bias_input    input         ibias      ibias  vss        vss
        tail_feed     tail_feed     vbp        ibias  vss        vss
        pcas_feed     pcas_feed     vcp        ibias  vss        vss
        pcas_bias     pcas_bias     vcp        vcp    vdd        vdd
        ncas_source   ncas_source   vcn        vbp    vdd        vdd
        ncas_bias     ncas_bias     vcn        vcn    ncas_foot  vss
        ncas_foot     ncas_foot     ncas_foot  vcn    vss        vss
        sink_source   sink_source   vbn        vbp    vdd        vdd
        sink_cascode  sink_cascode  vbn        vcn    reference  vss
    } {
        lappend devices [device $name [role $sizing bias $role] \
                             $drain $gate $source $body]
    }
    dict create \
        name    bias \
        ports   {ibias vbp vcp vcn vbn reference vdd vss} \
        devices $devices \
        dummies {}
}

# ------------------------------------------------------------------------------
#  Folded cascode
# ------------------------------------------------------------------------------
# The top cell places one instance of each group, every group port on the
# net of its own name.

proc ::munvik::cells::folded_cascode {sizing} {
    set instances {}
    foreach cell {input_pair sink_mirror cascodes load_mirror tail_mirror bias} {
        lappend instances [dict create name x$cell \
            description [describe $sizing $cell]]
    }
    dict create \
        name      folded_cascode \
        ports     {vdd vss inp inn out ibias} \
        instances $instances
}
