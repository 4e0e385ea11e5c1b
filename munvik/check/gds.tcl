# ==============================================================================
#  gds.tcl   GDSII stream reader for flat layout checks
# ==============================================================================
# A library read here is a dict:
#   file        path read
#   name        library name
#   user_unit   database unit in user units
#   meter_unit  database unit in metres
#   structures  dict from structure name to a structure dict:
#               shapes      dict from "layer/datatype" to rectangles
#               texts       list of {layer texttype x y string}
#               references  list of {kind SREF or AREF, name, x, y}
# Coordinates stay in database units. Boundaries are cut into rectangles
# {x1 y1 x2 y2} with x1 < x2 and y1 < y2.

namespace eval ::munvik::check::gds {
    namespace export read structure decompose real8

    # record code, name, data type
    variable records {
        0x00  HEADER        2
        0x01  BGNLIB        2
        0x02  LIBNAME       6
        0x03  UNITS         5
        0x04  ENDLIB        0
        0x05  BGNSTR        2
        0x06  STRNAME       6
        0x07  ENDSTR        0
        0x08  BOUNDARY      0
        0x09  PATH          0
        0x0a  SREF          0
        0x0b  AREF          0
        0x0c  TEXT          0
        0x0d  LAYER         2
        0x0e  DATATYPE      2
        0x0f  WIDTH         3
        0x10  XY            3
        0x11  ENDEL         0
        0x12  SNAME         6
        0x13  COLROW        2
        0x15  NODE          0
        0x16  TEXTTYPE      2
        0x17  PRESENTATION  1
        0x19  STRING        6
        0x1a  STRANS        1
        0x1b  MAG           5
        0x1c  ANGLE         5
        0x1f  REFLIBS       6
        0x20  FONTS         6
        0x21  PATHTYPE      2
        0x22  GENERATIONS   2
        0x23  ATTRTABLE     6
        0x26  ELFLAGS       1
        0x2a  NODETYPE      2
        0x2b  PROPATTR      2
        0x2c  PROPVALUE     6
        0x2d  BOX           0
        0x2e  BOXTYPE       2
        0x2f  PLEX          3
        0x30  BGNEXTN       3
        0x31  ENDEXTN       3
        0x34  STRCLASS      1
        0x36  FORMAT        2
        0x37  MASK          6
        0x38  ENDMASKS      0
        0x39  LIBDIRSIZE    2
        0x3a  SRFNAME       6
        0x3b  LIBSECUR      2
    }

    # records an element may hold
    variable bodies {
        BOUNDARY  {LAYER DATATYPE XY}
        PATH      {LAYER DATATYPE PATHTYPE WIDTH BGNEXTN ENDEXTN XY}
        SREF      {SNAME STRANS MAG ANGLE XY}
        AREF      {SNAME STRANS MAG ANGLE COLROW XY}
        TEXT      {LAYER TEXTTYPE PRESENTATION PATHTYPE WIDTH STRANS MAG ANGLE
                   XY STRING}
        NODE      {LAYER NODETYPE XY}
        BOX       {LAYER BOXTYPE XY}
    }

    # records an element must hold
    variable needs {
        BOUNDARY  {LAYER DATATYPE XY}
        PATH      {LAYER DATATYPE XY}
        SREF      {SNAME XY}
        AREF      {SNAME COLROW XY}
        TEXT      {LAYER TEXTTYPE XY STRING}
        NODE      {LAYER NODETYPE XY}
        BOX       {LAYER BOXTYPE XY}
    }

    # library header records between BGNLIB and UNITS
    variable header_records {
        LIBNAME REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK ENDMASKS
        LIBDIRSIZE SRFNAME LIBSECUR
    }
}

# ------------------------------------------------------------------------------
#  Record stream
# ------------------------------------------------------------------------------

proc ::munvik::check::gds::read {path} {
    if {![file exists $path]} {
        error "GDS file $path does not exist"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        error "GDS file $path cannot be read"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    return [parse $path $data]
}

proc ::munvik::check::gds::parse {path data} {
    variable records
    variable bodies
    variable header_records

    set codes [dict create]
    foreach {code name type} $records {
        dict set codes [expr {$code}] [list $name $type]
    }

    set size [string length $data]
    if {$size == 0} {
        error "GDS file $path is empty"
    }
    set library [dict create file $path name {} user_unit {} meter_unit {} \
                     structures [dict create]]
    set state start
    set offset 0
    set structure {}
    set element {}

    while {1} {
        if {$offset >= $size} {
            error "GDS file $path ends at byte $offset before ENDLIB"
        }
        if {$offset + 4 > $size} {
            error "GDS file $path is truncated in the record header at byte\
                   $offset"
        }
        binary scan $data @${offset}Sucucu length code type
        if {$length < 4 || $length % 2 != 0} {
            error [format "GDS file %s has a bad record length %d at byte %d" \
                       $path $length $offset]
        }
        if {$offset + $length > $size} {
            error "GDS file $path is truncated: the record at byte $offset\
                   needs $length bytes, [expr {$size - $offset}] remain"
        }
        if {![dict exists $codes $code]} {
            error [format "GDS file %s has an unknown record type 0x%02x at\
                           byte %d" $path $code $offset]
        }
        lassign [dict get $codes $code] name expected
        if {$type != $expected} {
            error "GDS file $path: $name record at byte $offset has data type\
                   $type, not $expected"
        }
        set value [payload $path $data $offset $length $name $type]
        set at $offset
        incr offset $length

        switch -- $state {
            start {
                expect $path $at $name HEADER
                set state library
            }
            library {
                expect $path $at $name BGNLIB
                set state header
            }
            header {
                if {$name eq "UNITS"} {
                    if {[llength $value] != 2} {
                        error "GDS file $path: UNITS at byte $at does not hold\
                               two numbers"
                    }
                    lassign $value user meter
                    if {$user <= 0 || $meter <= 0} {
                        error "GDS file $path: UNITS at byte $at are not\
                               positive"
                    }
                    dict set library user_unit  $user
                    dict set library meter_unit $meter
                    set state structures
                } elseif {$name in $header_records} {
                    if {$name eq "LIBNAME"} {
                        dict set library name $value
                    }
                } else {
                    error "GDS file $path: $name at byte $at is out of place\
                           in the library header"
                }
            }
            structures {
                if {$name eq "ENDLIB"} {
                    break
                }
                expect $path $at $name BGNSTR
                set structure {}
                set shapes [dict create]
                set texts {}
                set references {}
                set state structure_name
            }
            structure_name {
                expect $path $at $name STRNAME
                if {[dict exists $library structures $value]} {
                    error "GDS file $path holds structure $value twice"
                }
                set structure $value
                set state elements
            }
            elements {
                if {$name eq "ENDSTR"} {
                    dict set library structures $structure [dict create \
                        shapes $shapes texts $texts references $references]
                    set shapes {}
                    set state structures
                } elseif {$name eq "STRCLASS"} {
                    # class flags carry nothing the checks use
                } elseif {[dict exists $bodies $name]} {
                    set element [dict create kind $name at $at]
                    set state element
                } else {
                    error "GDS file $path: $name at byte $at is out of place\
                           in structure $structure"
                }
            }
            element {
                set kind [dict get $element kind]
                if {$name eq "ENDEL"} {
                    add_element $path $structure $element \
                        shapes texts references
                    set state elements
                } elseif {$name in {ELFLAGS PLEX PROPATTR PROPVALUE}} {
                    # flags and properties carry nothing the checks use
                } elseif {$name in [dict get $bodies $kind]} {
                    if {[dict exists $element $name]} {
                        error "GDS file $path: $kind at byte\
                               [dict get $element at] holds $name twice"
                    }
                    dict set element $name $value
                } else {
                    error "GDS file $path: $name at byte $at is out of place\
                           in the $kind at byte [dict get $element at]"
                }
            }
        }
    }

    # Stream writers may pad the file to a block boundary with zero bytes.
    if {$offset < $size} {
        binary scan $data @${offset}cu* tail
        foreach byte $tail {
            if {$byte != 0} {
                error "GDS file $path holds data after ENDLIB at byte $offset"
            }
        }
    }
    return $library
}

proc ::munvik::check::gds::expect {path at name wanted} {
    if {$name ne $wanted} {
        error "GDS file $path: $name at byte $at where $wanted belongs"
    }
}

proc ::munvik::check::gds::payload {path data offset length name type} {
    set start [expr {$offset + 4}]
    set count [expr {$length - 4}]
    switch -- $type {
        0 {
            if {$count != 0} {
                error "GDS file $path: $name at byte $offset carries $count\
                       bytes of data, not none"
            }
            return {}
        }
        1 -
        2 {
            if {$count % 2 != 0} {
                error "GDS file $path: $name at byte $offset has an odd data\
                       length $count"
            }
            binary scan $data @${start}S[expr {$count / 2}] values
            return $values
        }
        3 {
            if {$count % 4 != 0} {
                error "GDS file $path: $name at byte $offset has data length\
                       $count, not a multiple of 4"
            }
            binary scan $data @${start}I[expr {$count / 4}] values
            return $values
        }
        5 {
            if {$count % 8 != 0} {
                error "GDS file $path: $name at byte $offset has data length\
                       $count, not a multiple of 8"
            }
            set values {}
            for {set i 0} {$i < $count} {incr i 8} {
                binary scan $data @[expr {$start + $i}]cu8 bytes
                lappend values [real8 $bytes]
            }
            return $values
        }
        6 {
            binary scan $data @${start}a$count text
            return [string trimright $text "\0"]
        }
    }
}

# Excess-64 base-16 floating point, sign in the top bit
proc ::munvik::check::gds::real8 {bytes} {
    set first [lindex $bytes 0]
    set mantissa 0
    foreach byte [lrange $bytes 1 7] {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set exponent [expr {($first & 0x7f) - 64}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**$exponent}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# ------------------------------------------------------------------------------
#  Elements
# ------------------------------------------------------------------------------

proc ::munvik::check::gds::add_element {path name element shapes_name
                                       texts_name references_name} {
    upvar 1 $shapes_name shapes $texts_name texts $references_name references
    set kind [dict get $element kind]
    set at   [dict get $element at]
    set where "$kind at byte $at in structure $name"
    variable needs
    foreach key [dict get $needs $kind] {
        if {![dict exists $element $key]} {
            error "GDS file $path: $where has no $key"
        }
    }
    set points [dict get $element XY]

    switch -- $kind {
        BOUNDARY {
            set layer "[dict get $element LAYER]/[dict get $element DATATYPE]"
            if {[catch {decompose $points} rectangles]} {
                error "GDS file $path: $where on $layer: $rectangles"
            }
            dict lappend shapes $layer {*}$rectangles
        }
        TEXT {
            if {[llength $points] != 2} {
                error "GDS file $path: $where holds [expr {[llength $points]\
                       / 2}] points, not one"
            }
            lappend texts [list [dict get $element LAYER] \
                [dict get $element TEXTTYPE] {*}$points \
                [dict get $element STRING]]
        }
        SREF -
        AREF {
            lappend references [list $kind \
                [dict get $element SNAME] {*}[lrange $points 0 1]]
        }
        default {
            error "GDS file $path: $where is an element this reader does not\
                   take"
        }
    }
}

# ------------------------------------------------------------------------------
#  Polygon to rectangles
# ------------------------------------------------------------------------------
# The polygon is cut into horizontal slabs at every vertex height, and each
# slab is filled between pairs of the vertical edges that span it. Equal
# spans in neighbouring slabs are then merged upward.

proc ::munvik::check::gds::decompose {points} {
    set count [expr {[llength $points] / 2}]
    if {[llength $points] % 2 != 0 || $count < 4} {
        error "a boundary needs at least 4 points, this one has $count"
    }
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        error "the boundary is not closed: its last point is not its first"
    }

    # Magic's common case
    if {$count == 5} {
        lassign $points x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0)
            || ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            set rectangle [list [expr {min($x0, $x2)}] [expr {min($y0, $y2)}] \
                               [expr {max($x0, $x2)}] [expr {max($y0, $y2)}]]
            if {[lindex $rectangle 0] == [lindex $rectangle 2]
                || [lindex $rectangle 1] == [lindex $rectangle 3]} {
                error "the boundary has no area"
            }
            return [list $rectangle]
        }
    }

    # vertical edges and slab heights
    set edges {}
    set heights {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] \
            xa ya xb yb
        if {$xa == $xb && $ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        } elseif {$ya != $yb} {
            error "edge ($xa, $ya) to ($xb, $yb) is neither horizontal nor\
                   vertical"
        }
        lappend heights $ya
    }
    set heights [lsort -integer -unique $heights]

    set rectangles {}
    set open [dict create]
    for {set k 0} {$k < [llength $heights] - 1} {incr k} {
        set low  [lindex $heights $k]
        set high [lindex $heights $k+1]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        if {[llength $crossings] % 2 != 0} {
            error "the boundary crosses itself between y $low and $high"
        }
        set crossings [lsort -integer $crossings]
        set spans [dict create]
        foreach {left right} $crossings {
            if {$left < $right} {
                dict set spans [list $left $right] 1
            }
        }

        # close spans that do not continue into this slab
        set still [dict create]
        dict for {span start} $open {
            if {[dict exists $spans $span]} {
                dict set still $span $start
            } else {
                lassign $span left right
                lappend rectangles [list $left $start $right $low]
            }
        }
        dict for {span flag} $spans {
            if {![dict exists $still $span]} {
                dict set still $span $low
            }
        }
        set open $still
    }
    set top [lindex $heights end]
    dict for {span start} $open {
        lassign $span left right
        lappend rectangles [list $left $start $right $top]
    }
    if {![llength $rectangles]} {
        error "the boundary has no area"
    }
    return $rectangles
}

# ------------------------------------------------------------------------------
#  Lookup
# ------------------------------------------------------------------------------

proc ::munvik::check::gds::structure {library name} {
    if {![dict exists $library structures $name]} {
        set names [dict keys [dict get $library structures]]
        if {![llength $names]} {
            set names none
        }
        error "GDS file [dict get $library file] holds no structure named\
               $name (it holds [join $names {, }])"
    }
    return [dict get $library structures $name]
}

# Database unit in micrometres
proc ::munvik::check::gds::micrometres {library} {
    return [expr {[dict get $library meter_unit] * 1e6}]
}
