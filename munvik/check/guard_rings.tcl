# ==============================================================================
#  guard_rings.tcl   Guard ring check on flat group cells
# ==============================================================================
# Each group in the layout script's groups record is held to the ring list
# of its kind below, never to rings named in the record itself.

namespace eval ::munvik::check::guard_rings {
    namespace export main

    # GDS layers of sky130A as Magic writes them
    variable layers {
        nwell  64/20
        diff   65/20
        tap    65/44
        licon  66/44
        li     67/20
        mcon   67/44
        met1   68/20
        via    68/44
        met2   69/20
        via2   69/44
        met3   70/20
        nsdm   93/44
        psdm   94/20
    }

    # text layer to the metal it names
    variable text_layers {
        67  li
        68  met1
        69  met2
        70  met3
    }

    # contact layer to the two layers it joins
    variable contacts {
        mcon  {li   met1}
        via   {met1 met2}
        via2  {met2 met3}
    }

    variable implants {
        n  nsdm
        p  psdm
    }

    # Ring lists per group kind, innermost ring first. A tie of {field NAME}
    # takes the net from the group's entry in the record.
    variable rings {
        pmos_pair {
            n_ring  {tap n  tie {field source}  encloses box     well inside}
            p_ring  {tap p  tie {net vss}       encloses n_ring  well outside}
        }
        nmos_group {
            p_ring  {tap p  tie {net vss}       encloses box     well outside}
        }
        pmos_group {
            n_ring  {tap n  tie {net vdd}       encloses box     well inside}
        }
    }

    # spatial bucket edge in micrometres
    variable bucket_size 2.0
}

# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------

proc ::munvik::check::guard_rings::main {gds groups} {
    try {
        set record  [read_record $groups]
        set library [::munvik::check::gds::read $gds]
        set cell    [dict get $record cell]
        set layout  [load_cell $library $cell $record]
        set problems [check_devices $layout $record]
        dict for {group entry} [dict get $record groups] {
            incr problems [check_group $layout $group $entry]
        }
    } on error {message} {
        puts "guard_rings: $message"
        puts "guard_rings: FAIL (1 problem)"
        return 1
    }
    if {$problems == 0} {
        puts "guard_rings: PASS"
        return 0
    }
    puts "guard_rings: FAIL ($problems [plural $problems problem])"
    return 1
}

proc ::munvik::check::guard_rings::plural {count word} {
    if {$count == 1} {
        return $word
    }
    return ${word}s
}

# ------------------------------------------------------------------------------
#  Groups record
# ------------------------------------------------------------------------------

proc ::munvik::check::guard_rings::read_record {path} {
    variable rings
    if {![file exists $path]} {
        error "groups record $path does not exist"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        error "groups record $path cannot be read"
    }
    set channel [open $path r]
    set text {}
    foreach line [split [read $channel] \n] {
        if {![string match #* [string trimleft $line]]} {
            append text $line \n
        }
    }
    close $channel

    if {[catch {dict size $text}]} {
        error "groups record $path is not a Tcl dict"
    }
    foreach key {cell groups} {
        if {![dict exists $text $key]} {
            error "groups record $path has no $key"
        }
    }
    set cell   [dict get $text cell]
    set groups [dict get $text groups]
    if {[catch {dict size $groups}]} {
        error "groups record $path: groups is not a dict"
    }
    if {![dict exists $groups $cell]} {
        error "groups record $path holds no group named $cell"
    }
    if {[dict exists $text units]} {
        set units [dict get $text units]
        if {![string is double -strict $units] || $units <= 0} {
            error "groups record $path: units '$units' is not a positive number"
        }
    }

    dict for {group entry} $groups {
        if {[catch {dict size $entry}]} {
            error "groups record $path: group $group is not a dict"
        }
        if {![dict exists $entry kind]} {
            error "groups record $path: group $group has no kind"
        }
        set kind [dict get $entry kind]
        if {![dict exists $rings $kind]} {
            error "groups record $path: group $group is of kind $kind, which\
                   has no ring list (kinds with rings: [join [dict keys $rings] \
                   {, }])"
        }
        if {![dict exists $entry box]} {
            error "groups record $path: group $group has no box"
        }
        set box [dict get $entry box]
        if {[llength $box] != 4
            || [llength [lmap value $box {
                if {![string is double -strict $value]} continue
                set value
            }]] != 4} {
            error "groups record $path: group $group box '$box' is not four\
                   numbers"
        }
        lassign $box x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} {
            error "groups record $path: group $group box '$box' is not\
                   x1 y1 x2 y2 with x1 < x2 and y1 < y2"
        }
        dict for {ring spec} [dict get $rings $kind] {
            lassign [dict get $spec tie] source name
            if {$source eq "field" && ![dict exists $entry $name]} {
                error "groups record $path: group $group of kind $kind has no\
                       $name net for its $ring"
            }
        }
    }
    return $text
}

# ------------------------------------------------------------------------------
#  Layout preparation
# ------------------------------------------------------------------------------
# The layout dict holds the shapes by layer name, the tap pieces of each type
# with their connected components, the nwell components and the nets.

proc ::munvik::check::guard_rings::load_cell {library cell record} {
    variable layers
    variable implants
    variable bucket_size

    set file      [dict get $library file]
    set structure [::munvik::check::gds::structure $library $cell]
    set scale     [::munvik::check::gds::micrometres $library]
    if {[dict exists $record units]
        && abs([dict get $record units] - $scale) > 1e-9 * $scale} {
        error "groups record gives units [dict get $record units] um but GDS\
               file $file has [format %g $scale] um per database unit"
    }
    set references [dict get $structure references]
    if {[llength $references]} {
        lassign [lindex $references 0] kind name
        error "structure $cell in GDS file $file is not flat: it holds\
               [llength $references] [plural [llength $references] reference],\
               the first a $kind of $name"
    }

    set bucket [expr {max(1, round($bucket_size / $scale))}]
    set layout [dict create file $file cell $cell scale $scale bucket $bucket]
    set shapes [dict get $structure shapes]
    dict for {name number} $layers {
        set rectangles {}
        if {[dict exists $shapes $number]} {
            set rectangles [dict get $shapes $number]
        }
        dict set layout shapes $name $rectangles
        dict set layout index $name [index $rectangles $bucket]
    }

    # tap pieces by implant
    set taps [dict get $layout shapes tap]
    dict for {type implant} $implants {
        set implant_index [dict get $layout index $implant]
        set implant_shapes [dict get $layout shapes $implant]
        set pieces {}
        foreach tap $taps {
            foreach id [query $implant_index $tap] {
                set piece [clip $tap [lindex $implant_shapes $id]]
                if {[llength $piece]} {
                    lappend pieces $piece
                }
            }
        }
        dict set layout pieces $type $pieces
        dict set layout components $type [components $pieces $bucket]
    }

    # same-layer components of the well, li and met1
    foreach layer {nwell li met1} {
        set list [components [dict get $layout shapes $layer] $bucket]
        set member_of [lrepeat [llength [dict get $layout shapes $layer]] 0]
        set number 0
        foreach component $list {
            foreach id $component {
                lset member_of $id $number
            }
            incr number
        }
        dict set layout ${layer}_components $list
        dict set layout ${layer}_member_of $member_of
    }

    dict set layout nets [nets $layout [dict get $structure texts]]
    return $layout
}

# ------------------------------------------------------------------------------
#  Rectangles
# ------------------------------------------------------------------------------

proc ::munvik::check::guard_rings::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

# Shapes that share an edge of some length or any area are connected, shapes
# meeting only at a corner are not.
proc ::munvik::check::guard_rings::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} {
        return 0
    }
    expr {min($ax2, $bx2) > max($ax1, $bx1) || min($ay2, $by2) > max($ay1, $by1)}
}

proc ::munvik::check::guard_rings::clip {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::munvik::check::guard_rings::contains {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    expr {$ox1 <= $ix1 && $oy1 <= $iy1 && $ox2 >= $ix2 && $oy2 >= $iy2}
}

proc ::munvik::check::guard_rings::bounds {rectangles} {
    lassign [lindex $rectangles 0] x1 y1 x2 y2
    foreach rectangle $rectangles {
        lassign $rectangle ax1 ay1 ax2 ay2
        set x1 [expr {min($x1, $ax1)}]
        set y1 [expr {min($y1, $ay1)}]
        set x2 [expr {max($x2, $ax2)}]
        set y2 [expr {max($y2, $ay2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::munvik::check::guard_rings::area {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    expr {wide($x2 - $x1) * ($y2 - $y1)}
}

# Parts of rectangle a left uncovered by the rectangles given
proc ::munvik::check::guard_rings::uncovered {a rectangles} {
    set left [list $a]
    foreach cover $rectangles {
        lassign $cover cx1 cy1 cx2 cy2
        set next {}
        foreach piece $left {
            if {![overlap $piece $cover]} {
                lappend next $piece
                continue
            }
            lassign $piece x1 y1 x2 y2
            if {$y1 < $cy1} { lappend next [list $x1 $y1 $x2 $cy1] }
            if {$y2 > $cy2} { lappend next [list $x1 $cy2 $x2 $y2] }
            set low  [expr {max($y1, $cy1)}]
            set high [expr {min($y2, $cy2)}]
            if {$x1 < $cx1} { lappend next [list $x1 $low $cx1 $high] }
            if {$x2 > $cx2} { lappend next [list $cx2 $low $x2 $high] }
        }
        set left $next
    }
    return $left
}

proc ::munvik::check::guard_rings::centre {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# ------------------------------------------------------------------------------
#  Spatial index and components
# ------------------------------------------------------------------------------

proc ::munvik::check::guard_rings::index {rectangles bucket} {
    set buckets [dict create]
    set id 0
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        for {set i [expr {$x1 / $bucket}]} {$i <= $x2 / $bucket} {incr i} {
            for {set j [expr {$y1 / $bucket}]} {$j <= $y2 / $bucket} {incr j} {
                dict lappend buckets "$i $j" $id
            }
        }
        incr id
    }
    return [list $bucket $buckets]
}

# Ids whose bucket ranges meet the rectangle, a superset of the shapes that
# touch it
proc ::munvik::check::guard_rings::query {index rectangle} {
    lassign $index bucket buckets
    lassign $rectangle x1 y1 x2 y2
    set found {}
    for {set i [expr {$x1 / $bucket}]} {$i <= $x2 / $bucket} {incr i} {
        for {set j [expr {$y1 / $bucket}]} {$j <= $y2 / $bucket} {incr j} {
            if {[dict exists $buckets "$i $j"]} {
                lappend found {*}[dict get $buckets "$i $j"]
            }
        }
    }
    return [lsort -integer -unique $found]
}

proc ::munvik::check::guard_rings::find {parent_name node} {
    upvar 1 $parent_name parent
    set root $node
    while {[lindex $parent $root] != $root} {
        set root [lindex $parent $root]
    }
    while {[lindex $parent $node] != $root} {
        set next [lindex $parent $node]
        lset parent $node $root
        set node $next
    }
    return $root
}

proc ::munvik::check::guard_rings::join_nodes {parent_name a b} {
    upvar 1 $parent_name parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra != $rb} {
        lset parent [expr {max($ra, $rb)}] [expr {min($ra, $rb)}]
    }
}

# Lists of ids of rectangles joined through touching
proc ::munvik::check::guard_rings::components {rectangles bucket} {
    set count [llength $rectangles]
    set parent {}
    for {set id 0} {$id < $count} {incr id} {
        lappend parent $id
    }
    set index [index $rectangles $bucket]
    set id 0
    foreach rectangle $rectangles {
        foreach other [query $index $rectangle] {
            if {$other > $id && [touch $rectangle [lindex $rectangles $other]]} {
                join_nodes parent $id $other
            }
        }
        incr id
    }
    set groups [dict create]
    for {set id 0} {$id < $count} {incr id} {
        dict lappend groups [find parent $id] $id
    }
    return [dict values $groups]
}

# ------------------------------------------------------------------------------
#  Enclosure
# ------------------------------------------------------------------------------
# The obstacles and targets are cut into a grid at their edges, and the grid
# is filled from a frame outside everything through cells no obstacle covers.
# Diagonal steps are allowed, so shapes meeting at a corner leave a gap. The
# obstacles enclose the targets when no target cell is reached. An obstacle
# lying within the targets' bounds cannot help to close a loop around them,
# so it is left out of the grid.
#
# Returns {} when enclosed, else the point {x y} where the fill passes.

proc ::munvik::check::guard_rings::enclosure {obstacles targets} {
    lassign [bounds $targets] tx1 ty1 tx2 ty2
    set kept {}
    foreach rectangle $obstacles {
        lassign $rectangle x1 y1 x2 y2
        if {$x1 < $tx1 || $y1 < $ty1 || $x2 > $tx2 || $y2 > $ty2} {
            lappend kept $rectangle
        }
    }
    set xs {}
    set ys {}
    foreach rectangle [concat $kept $targets] {
        lassign $rectangle x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # cover and goal cells
    set covered [lrepeat [expr {$nx * $ny}] 0]
    set goal    $covered
    foreach {list_name rectangles} [list covered $kept goal $targets] {
        foreach rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            set i1 [lsearch -sorted -integer -exact $xs $x1]
            set i2 [lsearch -sorted -integer -exact $xs $x2]
            set j1 [lsearch -sorted -integer -exact $ys $y1]
            set j2 [lsearch -sorted -integer -exact $ys $y2]
            for {set j $j1} {$j < $j2} {incr j} {
                for {set i $i1} {$i < $i2} {incr i} {
                    lset $list_name [expr {$j * $nx + $i}] 1
                }
            }
        }
    }

    # fill from the frame
    set parent [lrepeat [expr {$nx * $ny}] -2]
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        foreach j [list 0 [expr {$ny - 1}]] {
            set cell [expr {$j * $nx + $i}]
            if {[lindex $parent $cell] == -2} {
                lset parent $cell -1
                lappend queue $cell
            }
        }
    }
    for {set j 1} {$j < $ny - 1} {incr j} {
        foreach i [list 0 [expr {$nx - 1}]] {
            set cell [expr {$j * $nx + $i}]
            if {[lindex $parent $cell] == -2} {
                lset parent $cell -1
                lappend queue $cell
            }
        }
    }
    set steps {-1 -1  0 -1  1 -1  -1 0  1 0  -1 1  0 1  1 1}
    set reached -1
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        foreach {di dj} $steps {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} {
                continue
            }
            set next [expr {$nj * $nx + $ni}]
            if {[lindex $parent $next] != -2 || [lindex $covered $next]} {
                continue
            }
            lset parent $next $cell
            if {[lindex $goal $next]} {
                set reached $next
                break
            }
            lappend queue $next
        }
        if {$reached >= 0} {
            break
        }
    }
    if {$reached < 0} {
        return {}
    }
    return [leak_point $reached $parent $covered $xs $ys $nx $ny $kept]
}

# The gap is taken as the first cell on the fill's path, walking out from the
# target, that has obstacles on two opposite sides. A path with no such cell
# crosses a wholly missing side, placed where it leaves the obstacles' bounds.
proc ::munvik::check::guard_rings::leak_point {cell parent covered xs ys nx ny
                                               obstacles} {
    set path {}
    while {$cell >= 0} {
        lappend path $cell
        set cell [lindex $parent $cell]
    }
    foreach cell $path {
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        if {$i > 0 && $i < $nx - 1 && $j > 0 && $j < $ny - 1} {
            set left  [lindex $covered [expr {$cell - 1}]]
            set right [lindex $covered [expr {$cell + 1}]]
            set below [lindex $covered [expr {$cell - $nx}]]
            set above [lindex $covered [expr {$cell + $nx}]]
            if {($left && $right) || ($below && $above)} {
                return [cell_centre $i $j $xs $ys]
            }
        }
    }
    set point [cell_centre [expr {[lindex $path 0] % $nx}] \
                   [expr {[lindex $path 0] / $nx}] $xs $ys]
    if {[llength $obstacles]} {
        set limits [bounds $obstacles]
        foreach cell $path {
            set centre [cell_centre [expr {$cell % $nx}] [expr {$cell / $nx}] \
                            $xs $ys]
            if {![contains $limits [list {*}$centre {*}$centre]]} {
                break
            }
            set point $centre
        }
    }
    return $point
}

proc ::munvik::check::guard_rings::cell_centre {i j xs ys} {
    list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}] \
         [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
}

# ------------------------------------------------------------------------------
#  Nets
# ------------------------------------------------------------------------------
# Nets are traced through li, met1, met2 and met3 and the mcon, via and via2
# contacts between them. Licon, tap, diffusion, well and substrate are never
# part of a net here, so a ring reaches its label through metal or not at all.

proc ::munvik::check::guard_rings::nets {layout texts} {
    variable contacts
    variable text_layers
    set bucket [dict get $layout bucket]

    set rectangles {}
    set ids [dict create]
    foreach layer {li met1 met2 met3 mcon via via2} {
        set list {}
        foreach rectangle [dict get $layout shapes $layer] {
            lappend list [llength $rectangles]
            lappend rectangles $rectangle
        }
        dict set ids $layer $list
    }
    set parent {}
    for {set id 0} {$id < [llength $rectangles]} {incr id} {
        lappend parent $id
    }

    # same layer
    dict for {layer list} $ids {
        set index [dict get $layout index $layer]
        foreach id $list {
            set rectangle [lindex $rectangles $id]
            foreach local [query $index $rectangle] {
                set other [lindex $list $local]
                if {$other > $id && [touch $rectangle [lindex $rectangles $other]]} {
                    join_nodes parent $id $other
                }
            }
        }
    }

    # contacts to the layers they join
    dict for {contact joined} $contacts {
        foreach id [dict get $ids $contact] {
            set rectangle [lindex $rectangles $id]
            foreach layer $joined {
                set list [dict get $ids $layer]
                foreach local [query [dict get $layout index $layer] $rectangle] {
                    set other [lindex $list $local]
                    if {[overlap $rectangle [lindex $rectangles $other]]} {
                        join_nodes parent $id $other
                    }
                }
            }
        }
    }

    set roots {}
    for {set id 0} {$id < [llength $rectangles]} {incr id} {
        lappend roots [find parent $id]
    }

    # labels on metal
    set names [dict create]
    foreach text $texts {
        lassign $text number texttype x y string
        if {![dict exists $text_layers $number]} {
            continue
        }
        set layer [dict get $text_layers $number]
        set list [dict get $ids $layer]
        set point [list $x $y $x $y]
        foreach local [query [dict get $layout index $layer] $point] {
            set other [lindex $list $local]
            if {[contains [lindex $rectangles $other] $point]} {
                set root [lindex $roots $other]
                if {![dict exists $names $root]
                    || $string ni [dict get $names $root]} {
                    dict lappend names $root $string
                }
            }
        }
    }
    return [dict create ids $ids roots $roots names $names]
}

# Net root of the shape with the given position in its layer
proc ::munvik::check::guard_rings::net_of {nets layer local} {
    lindex [dict get $nets roots] [lindex [dict get $nets ids $layer] $local]
}

proc ::munvik::check::guard_rings::net_names {nets root} {
    if {[dict exists $nets names $root]} {
        return [dict get $nets names $root]
    }
    return {}
}

# ------------------------------------------------------------------------------
#  Groups
# ------------------------------------------------------------------------------

proc ::munvik::check::guard_rings::check_group {layout group entry} {
    variable rings
    set scale [dict get $layout scale]
    set box {}
    foreach value [dict get $entry box] {
        lappend box [expr {round($value / $scale)}]
    }
    lassign $box x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "group $group box '[dict get $entry box]' is narrower than one\
               database unit of the GDS"
    }
    set kind [dict get $entry kind]

    set problems 0
    set found [dict create]
    dict for {ring spec} [dict get $rings $kind] {
        lassign [dict get $spec tie] source name
        if {$source eq "field"} {
            set net [dict get $entry $name]
        } else {
            set net $name
        }
        set inner [dict get $spec encloses]
        if {$inner ne "box" && [dict exists $found $inner]} {
            set target [list $inner [dict get $found $inner]]
        } else {
            set target [list box [list $box]]
        }
        set result [check_ring $layout $ring $spec $net $target $box]
        if {[dict exists $result pieces]} {
            dict set found $ring [dict get $result pieces]
        }

        set faults [dict get $result problems]
        set verdict PASS
        if {[llength $faults]} {
            set verdict FAIL
        }
        puts [format "%-12s %-7s %s-tap tied to %-8s %s" $group $ring \
                  [dict get $spec tap] $net $verdict]
        foreach fault $faults {
            puts "    $fault"
        }
        incr problems [llength $faults]
    }
    return $problems
}

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------
# The rings are judged against the record's boxes, so a box that leaves out
# some diffusion would let devices sit outside every ring unseen.

proc ::munvik::check::guard_rings::check_devices {layout record} {
    set scale [dict get $layout scale]
    set boxes {}
    dict for {group entry} [dict get $record groups] {
        lappend boxes [lmap value [dict get $entry box] {
            expr {round($value / $scale)}
        }]
    }

    set outside {}
    foreach shape [dict get $layout shapes diff] {
        set held 0
        foreach box $boxes {
            if {[contains $box $shape]} {
                set held 1
                break
            }
        }
        if {!$held} {
            lappend outside $shape
        }
    }

    set verdict [expr {[llength $outside] ? "FAIL" : "PASS"}]
    puts [format "%-12s %-7s %-22s %s" [dict get $layout cell] devices \
              "diffusion in boxes" $verdict]
    if {[llength $outside]} {
        lassign [lindex $outside 0] x1 y1
        puts [format "    %d diffusion %s outside every group box, the first\
                      at (%.3f, %.3f) um" [llength $outside] \
                  [plural [llength $outside] shape] \
                  [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        return 1
    }
    return 0
}

# ------------------------------------------------------------------------------
#  Rings
# ------------------------------------------------------------------------------
# target is {name rectangles}, the box or the pieces of the inner ring.
# Returns a dict of problems and, when a closed loop was found, its pieces.

proc ::munvik::check::guard_rings::check_ring {layout ring spec net target box} {
    set type [dict get $spec tap]
    lassign $target target_name target_shapes
    set what [describe $target_name]

    set well [dict get $spec well]
    set problems {}
    set pieces [closed_loop $layout $type $well $target_shapes]
    if {![llength $pieces] && $target_name ne "box"} {
        set pieces [closed_loop $layout $type $well [list $box]]
        if {[llength $pieces]} {
            lappend problems "$ring encloses the group box but not $what"
            set target_shapes [list $box]
            set what [describe box]
        }
    }
    if {![llength $pieces]} {
        return [dict create problems \
                    [list [missing_loop $layout $type $well $target_shapes $what]]]
    }

    lappend problems {*}[check_tap $layout $ring $type $pieces $box]
    lappend problems {*}[check_metal $layout $ring $net $pieces $target_shapes $what]
    return [dict create problems $problems pieces $pieces]
}

proc ::munvik::check::guard_rings::describe {name} {
    if {$name eq "box"} {
        return "the group box"
    }
    return $name
}

proc ::munvik::check::guard_rings::tap_name {type} {
    return $type-tap
}

# Smallest component of the tap type that encloses the targets, as pieces.
# A loop in the right well is taken ahead of a smaller one in the wrong well,
# so that a wrong inner ring does not hide the outer ring that is there.
proc ::munvik::check::guard_rings::closed_loop {layout type well targets} {
    set pieces [dict get $layout pieces $type]
    set limits [bounds $targets]
    set candidates {}
    foreach component [dict get $layout components $type] {
        set shapes [lmap id $component {lindex $pieces $id}]
        set outline [bounds $shapes]
        if {[contains $outline $limits]} {
            lappend candidates [list [area $outline] $shapes]
        }
    }
    set fallback {}
    foreach candidate [lsort -integer -index 0 $candidates] {
        set shapes [lindex $candidate 1]
        if {![llength [enclosure $shapes $targets]]} {
            if {[in_well $layout $shapes] == ($well eq "inside")} {
                return $shapes
            }
            if {![llength $fallback]} {
                set fallback $shapes
            }
        }
    }
    return $fallback
}

proc ::munvik::check::guard_rings::in_well {layout shapes} {
    set index [dict get $layout index nwell]
    set wells [dict get $layout shapes nwell]
    foreach shape $shapes {
        foreach id [query $index $shape] {
            if {[overlap $shape [lindex $wells $id]]} {
                return 1
            }
        }
    }
    return 0
}

proc ::munvik::check::guard_rings::missing_loop {layout type well targets what} {
    set pieces [dict get $layout pieces $type]
    set other [expr {$type eq "n" ? "p" : "n"}]
    set limits [bounds $targets]
    set outside [lmap piece $pieces {
        if {[contains $limits $piece]} continue
        set piece
    }]
    if {![llength $outside]} {
        set problem "no [tap_name $type] loop around $what"
    } else {
        set point [enclosure $outside $targets]
        set problem "the [tap_name $type] loop around $what is open near\
                     [point $layout $point]"
    }

    # a loop of the other type where this one belongs
    set loop [closed_loop $layout $other $well $targets]
    if {[llength $loop] && [in_well $layout $loop] == ($well eq "inside")} {
        set place [expr {$well eq "inside" ? "in nwell" : "outside nwell"}]
        append problem ", a closed [tap_name $other] loop $place is there\
                        instead"
    }
    return $problem
}

proc ::munvik::check::guard_rings::point {layout point} {
    set scale [dict get $layout scale]
    lassign $point x y
    format "(%.3f, %.3f) um" [expr {$x * $scale}] [expr {$y * $scale}]
}

# ------------------------------------------------------------------------------
#  Tap type and well
# ------------------------------------------------------------------------------

proc ::munvik::check::guard_rings::check_tap {layout ring type pieces box} {
    variable implants
    set problems {}

    set other [expr {$type eq "n" ? "p" : "n"}]
    set implant [dict get $implants $other]
    set index [dict get $layout index $implant]
    set shapes [dict get $layout shapes $implant]
    foreach piece $pieces {
        foreach id [query $index $piece] {
            set both [clip $piece [lindex $shapes $id]]
            if {[llength $both]} {
                lappend problems "$ring tap lies under $implant as well near\
                                  [point $layout [centre $both]]"
                break
            }
        }
        if {[llength $problems]} {
            break
        }
    }

    set index [dict get $layout index nwell]
    set wells [dict get $layout shapes nwell]
    set well_of [dict get $layout nwell_member_of]
    if {$type eq "p"} {
        foreach piece $pieces {
            foreach id [query $index $piece] {
                set inside [clip $piece [lindex $wells $id]]
                if {[llength $inside]} {
                    return [lappend problems "$ring tap lies in nwell near\
                                              [point $layout [centre $inside]]"]
                }
            }
        }
        return $problems
    }

    # n-tap inside one nwell with the group's p-devices
    set held [dict create]
    foreach piece $pieces {
        set covers {}
        foreach id [query $index $piece] {
            if {[overlap $piece [lindex $wells $id]]} {
                lappend covers [lindex $wells $id]
                dict set held [lindex $well_of $id] 1
            }
        }
        set left [uncovered $piece $covers]
        if {[llength $left]} {
            return [lappend problems "$ring tap is not in nwell near\
                                      [point $layout [centre [lindex $left 0]]]"]
        }
    }
    set covers {}
    set id 0
    foreach well $wells {
        if {[dict exists $held [lindex $well_of $id]]} {
            lappend covers $well
        }
        incr id
    }
    set devices [p_diffusion $layout $box]
    if {![llength $devices]} {
        return [lappend problems "the group box holds no p-diffusion for the\
                                  nwell of $ring to hold"]
    }
    foreach device $devices {
        set left [uncovered $device $covers]
        if {[llength $left]} {
            return [lappend problems "p-diffusion in the group box lies outside\
                                      the nwell of $ring near\
                                      [point $layout [centre [lindex $left 0]]]"]
        }
    }
    return $problems
}

proc ::munvik::check::guard_rings::p_diffusion {layout box} {
    set implants [dict get $layout shapes psdm]
    set index [dict get $layout index psdm]
    set pieces {}
    foreach diffusion [dict get $layout shapes diff] {
        set inside [clip $diffusion $box]
        if {![llength $inside]} {
            continue
        }
        foreach id [query $index $inside] {
            set piece [clip $inside [lindex $implants $id]]
            if {[llength $piece]} {
                lappend pieces $piece
            }
        }
    }
    return $pieces
}

# ------------------------------------------------------------------------------
#  Contacts, metal loop and net
# ------------------------------------------------------------------------------

proc ::munvik::check::guard_rings::side {rectangle limits} {
    lassign [centre $rectangle] x y
    lassign $limits x1 y1 x2 y2
    if {$y >= $y1 && $y <= $y2} {
        if {$x < $x1} { return left }
        if {$x > $x2} { return right }
    }
    if {$x >= $x1 && $x <= $x2} {
        if {$y < $y1} { return bottom }
        if {$y > $y2} { return top }
    }
    return {}
}

proc ::munvik::check::guard_rings::check_metal {layout ring net pieces targets
                                                what} {
    lassign [check_contacts $layout $ring $pieces $targets] problems ring_li
    if {![llength $ring_li]} {
        return $problems
    }
    set roots [lsort -integer -unique [lmap local $ring_li {
        net_of [dict get $layout nets] li $local
    }]]
    lappend problems {*}[check_net $layout $ring $net $roots]
    lappend problems {*}[check_loop $layout $ring $roots $targets $what]
    return $problems
}

# Returns the problems and the li shapes joined to the ring's licon
proc ::munvik::check::guard_rings::check_contacts {layout ring pieces targets} {
    set limits [bounds $targets]
    set outline [bounds $pieces]
    set problems {}

    # licon on the tap under li
    set licons [dict get $layout shapes licon]
    set licon_index [dict get $layout index licon]
    set li [dict get $layout shapes li]
    set li_index [dict get $layout index li]
    set ring_li [dict create]
    set sides [dict create]
    set seen [dict create]
    foreach piece $pieces {
        foreach id [query $licon_index $piece] {
            set licon [lindex $licons $id]
            if {[dict exists $seen $id] || ![overlap $licon $piece]} {
                continue
            }
            dict set seen $id 1
            set covered 0
            foreach local [query $li_index $licon] {
                if {[overlap $licon [lindex $li $local]]} {
                    dict set ring_li $local 1
                    set covered 1
                }
            }
            if {$covered} {
                dict set sides [side $licon $limits] 1
            }
        }
    }
    if {![dict size $ring_li]} {
        return [list [list "$ring has no licon under li on its tap"] {}]
    }

    # li joined on its own layer to the ring's licon
    set joined [dict create]
    foreach local [dict keys $ring_li] {
        dict set joined [lindex [dict get $layout li_member_of] $local] 1
    }
    set components [dict get $layout li_components]
    foreach number [dict keys $joined] {
        foreach local [lindex $components $number] {
            dict set ring_li $local 1
        }
    }
    foreach name {left right bottom top} {
        if {![dict exists $sides $name]} {
            lappend problems "$ring has no licon under li on its $name side"
        }
    }

    # mcon over the ring's li
    set mcons [dict get $layout shapes mcon]
    set mcon_index [dict get $layout index mcon]
    set sides [dict create]
    foreach local [dict keys $ring_li] {
        set shape [lindex $li $local]
        foreach id [query $mcon_index $shape] {
            set mcon [lindex $mcons $id]
            if {[overlap $mcon $shape] && [contains $outline $mcon]} {
                dict set sides [side $mcon $limits] 1
            }
        }
    }
    foreach name {left right bottom top} {
        if {![dict exists $sides $name]} {
            lappend problems "$ring has no mcon on its li on its $name side"
        }
    }
    return [list $problems [dict keys $ring_li]]
}

proc ::munvik::check::guard_rings::check_net {layout ring net roots} {
    set nets [dict get $layout nets]
    set problems {}
    if {[llength $roots] > 1} {
        lappend problems "the metal of $ring falls into [llength $roots]\
                          separate nets"
    }
    set others {}
    set unreached 0
    foreach root $roots {
        set names [net_names $nets $root]
        if {$net ni $names} {
            incr unreached
        }
        foreach name $names {
            if {$name ne $net && $name ni $others} {
                lappend others $name
            }
        }
    }
    if {$unreached} {
        set problem "the metal of $ring does not reach a label $net through\
                     metal and contacts"
        if {[llength $others]} {
            append problem " (it reaches [join $others {, }])"
        }
        lappend problems $problem
    } elseif {[llength $others]} {
        lappend problems "the metal of $ring reaches $net and also\
                          [join $others {, }], a short"
    }
    return $problems
}

# A closed met1 loop on the ring's nets around the ring's targets
proc ::munvik::check::guard_rings::check_loop {layout ring roots targets what} {
    set nets   [dict get $layout nets]
    set limits [bounds $targets]
    set problems {}
    set metal [dict get $layout shapes met1]
    set member [dict create]
    foreach root $roots {
        dict set member $root 1
    }
    set candidates {}
    set loose {}
    foreach component [dict get $layout met1_components] {
        if {![dict exists $member [net_of $nets met1 [lindex $component 0]]]} {
            continue
        }
        set shapes [lmap local $component {lindex $metal $local}]
        lappend loose {*}$shapes
        set extent [bounds $shapes]
        if {[contains $extent $limits]} {
            lappend candidates [list [area $extent] $shapes]
        }
    }
    set closed 0
    foreach candidate [lsort -integer -index 0 $candidates] {
        if {![llength [enclosure [lindex $candidate 1] $targets]]} {
            set closed 1
            break
        }
    }
    if {!$closed} {
        set outside [lmap shape $loose {
            if {[contains $limits $shape]} continue
            set shape
        }]
        if {[llength $outside]} {
            lappend problems "the met1 loop of $ring around $what is open near\
                              [point $layout [enclosure $outside $targets]]"
        } else {
            lappend problems "$ring has no met1 loop around $what"
        }
    }
    return $problems
}
