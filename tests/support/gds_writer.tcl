# ==============================================================================
#  gds_writer.tcl   Small GDSII writer for crafted test layouts
# ==============================================================================
# Elements are lists in micrometres, written on a 1 nm database unit:
#   rect     LAYER x1 y1 x2 y2
#   polygon  LAYER {x y x y ...}      closed by the writer
#   text     LAYER x y STRING
#   sref     NAME x y
#   path     LAYER WIDTH {x y x y ...}
# LAYER is "layer/datatype", or "layer/texttype" for text.

namespace eval ::munvik::test::gds {
    namespace export write library record real8

    variable codes {
        HEADER        0x0002  BGNLIB        0x0102  LIBNAME       0x0206
        UNITS         0x0305  ENDLIB        0x0400  BGNSTR        0x0502
        STRNAME       0x0606  ENDSTR        0x0700  BOUNDARY      0x0800
        PATH          0x0900  SREF          0x0a00  TEXT          0x0c00
        LAYER         0x0d02  DATATYPE      0x0e02  WIDTH         0x0f03
        XY            0x1003  ENDEL         0x1100  SNAME         0x1206
        TEXTTYPE      0x1602  STRING        0x1906  PRESENTATION  0x1701
        STRANS        0x1a01  MAG           0x1b05
    }
}

# ------------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------------

proc ::munvik::test::gds::record {name {values {}}} {
    variable codes
    set code [dict get $codes $name]
    switch -- [expr {$code & 0xff}] {
        0 { set body {} }
        1 -
        2 { set body [binary format S* $values] }
        3 { set body [binary format I* $values] }
        5 { set body [join [lmap value $values {real8 $value}] {}] }
        6 {
            set body [encoding convertto ascii $values]
            if {[string length $body] % 2} {
                append body \0
            }
        }
    }
    return [binary format SS [expr {[string length $body] + 4}] $code]$body
}

proc ::munvik::test::gds::real8 {value} {
    if {$value == 0} {
        return [binary format c8 {0 0 0 0 0 0 0 0}]
    }
    set sign 0
    if {$value < 0} {
        set sign 0x80
        set value [expr {-$value}]
    }
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    set bytes [list [expr {$sign | ($exponent + 64)}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    return [binary format cu8 $bytes]
}

proc ::munvik::test::gds::nanometres {values} {
    lmap value $values {expr {round($value * 1000.0)}}
}

# ------------------------------------------------------------------------------
#  Elements and library
# ------------------------------------------------------------------------------

proc ::munvik::test::gds::element {item} {
    set arguments [lassign $item kind]
    switch -- $kind {
        rect {
            lassign $arguments layer x1 y1 x2 y2
            return [element [list polygon $layer [list $x1 $y1 $x2 $y1 \
                                                     $x2 $y2 $x1 $y2]]]
        }
        polygon {
            lassign $arguments layer points
            lassign [split $layer /] number datatype
            set points [nanometres $points]
            lappend points {*}[lrange $points 0 1]
            return [record BOUNDARY][record LAYER $number][record DATATYPE \
                $datatype][record XY $points][record ENDEL]
        }
        text {
            lassign $arguments layer x y string
            lassign [split $layer /] number texttype
            return [record TEXT][record LAYER $number][record TEXTTYPE \
                $texttype][record XY [nanometres [list $x $y]]][record \
                STRING $string][record ENDEL]
        }
        sref {
            lassign $arguments name x y
            return [record SREF][record SNAME $name][record XY \
                [nanometres [list $x $y]]][record ENDEL]
        }
        path {
            lassign $arguments layer width points
            lassign [split $layer /] number datatype
            return [record PATH][record LAYER $number][record DATATYPE \
                $datatype][record WIDTH [nanometres $width]][record XY \
                [nanometres $points]][record ENDEL]
        }
        default {
            error "no test GDS element named $kind"
        }
    }
}

# structures: a dict from structure name to its element list
proc ::munvik::test::gds::library {name structures} {
    set date {126 1 1 0 0 0 126 1 1 0 0 0}
    set bytes [record HEADER 600][record BGNLIB $date][record LIBNAME \
        $name][record UNITS {0.001 1e-9}]
    dict for {structure items} $structures {
        append bytes [record BGNSTR $date][record STRNAME $structure]
        foreach item $items {
            append bytes [element $item]
        }
        append bytes [record ENDSTR]
    }
    return $bytes[record ENDLIB]
}

proc ::munvik::test::gds::write {path bytes} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}
