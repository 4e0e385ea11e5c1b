# ==============================================================================
#  layouts.tcl   Crafted group layouts for the guard ring tests
# ==============================================================================
# Each layout proc returns an element list for the test GDS writer, drawn in
# micrometres the way Magic writes a sky130A group cell: devices in the group
# box, a ring of tap under its implant, licon squares along it, li and met1
# loops over it with mcon squares, and a strap to a labelled net. Options
# change one feature so that a test can break exactly that.

namespace eval ::munvik::test::rings {
    variable layers {
        nwell  64/20
        diff   65/20
        tap    65/44
        poly   66/20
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

    variable implants {n nsdm p psdm}

    # ring drawing defaults
    variable defaults {
        tap          n
        width        0.4
        form         rects
        gap          {}
        gap_width    0.6
        licon_skip   {}
        mcon_skip    {}
        met1_gap     {}
    }
}

proc ::munvik::test::rings::shape {layer args} {
    variable layers
    return [list rect [dict get $layers $layer] {*}$args]
}

proc ::munvik::test::rings::label {layer x y name} {
    variable layers
    set number [lindex [split [dict get $layers $layer] /] 0]
    return [list text $number/5 $x $y $name]
}

# ------------------------------------------------------------------------------
#  Ring
# ------------------------------------------------------------------------------

# Four sides of a band of width w inside x1 y1 x2 y2, the top and bottom
# sides running the full length
proc ::munvik::test::rings::sides {x1 y1 x2 y2 w} {
    dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        top    [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        left   [list $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]] \
        right  [list [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]]
}

# A side cut by a gap of the given width at its middle
proc ::munvik::test::rings::cut {side rectangle width} {
    lassign $rectangle x1 y1 x2 y2
    if {$side in {bottom top}} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set a [expr {$middle - $width / 2.0}]
        set b [expr {$middle + $width / 2.0}]
        return [list [list $x1 $y1 $a $y2] [list $b $y1 $x2 $y2]]
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    set a [expr {$middle - $width / 2.0}]
    set b [expr {$middle + $width / 2.0}]
    return [list [list $x1 $y1 $x2 $a] [list $x1 $b $x2 $y2]]
}

proc ::munvik::test::rings::ring {x1 y1 x2 y2 {options {}}} {
    variable defaults
    variable implants
    set options [dict merge $defaults $options]
    set w [dict get $options width]
    set sides [sides $x1 $y1 $x2 $y2 $w]
    set items {}

    # tap
    set taps {}
    switch -- [dict get $options form] {
        rects {
            dict for {side rectangle} $sides {
                if {$side in [dict get $options gap]} {
                    lappend taps {*}[cut $side $rectangle \
                                         [dict get $options gap_width]]
                } else {
                    lappend taps $rectangle
                }
            }
            foreach rectangle $taps {
                lappend items [shape tap {*}$rectangle]
            }
        }
        corners {
            # top and bottom stop short, so the sides meet only at corners
            dict for {side rectangle} $sides {
                lassign $rectangle a b c d
                if {$side in {bottom top}} {
                    set rectangle [list [expr {$a + $w}] $b [expr {$c - $w}] $d]
                }
                lappend taps $rectangle
                lappend items [shape tap {*}$rectangle]
            }
        }
        polygon {
            set middle [expr {($y1 + $y2) / 2.0}]
            set xi1 [expr {$x1 + $w}]
            set yi1 [expr {$y1 + $w}]
            set xi2 [expr {$x2 - $w}]
            set yi2 [expr {$y2 - $w}]
            lappend items [list polygon 65/44 [list \
                $x1 $y1  $x2 $y1  $x2 $y2  $x1 $y2  $x1 $middle  $xi1 $middle \
                $xi1 $yi2  $xi2 $yi2  $xi2 $yi1  $xi1 $yi1  $xi1 $middle \
                $x1 $middle]]
            set taps [dict values $sides]
        }
    }

    # implant over the whole band
    set implant [dict get $implants [dict get $options tap]]
    foreach rectangle [dict values [sides [expr {$x1 - 0.125}] \
            [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}] \
            [expr {$w + 0.25}]]] {
        lappend items [shape $implant {*}$rectangle]
    }

    # li and met1 loops
    dict for {side rectangle} $sides {
        lappend items [shape li {*}$rectangle]
        if {$side in [dict get $options met1_gap]} {
            foreach piece [cut $side $rectangle 0.6] {
                lappend items [shape met1 {*}$piece]
            }
        } else {
            lappend items [shape met1 {*}$rectangle]
        }
    }

    # licon and mcon squares along each side, clear of tap gaps
    dict for {side rectangle} $sides {
        foreach square [squares $side $rectangle $w] {
            if {![on_tap $square $taps]} {
                continue
            }
            if {$side ni [dict get $options licon_skip]} {
                lappend items [shape licon {*}$square]
            }
            if {$side ni [dict get $options mcon_skip]} {
                lappend items [shape mcon {*}$square]
            }
        }
    }
    return $items
}

proc ::munvik::test::rings::squares {side rectangle w} {
    lassign $rectangle x1 y1 x2 y2
    set size 0.17
    set pitch 0.5
    set squares {}
    if {$side in {bottom top}} {
        set y [expr {($y1 + $y2 - $size) / 2.0}]
        for {set x [expr {$x1 + $w + 0.2}]} {$x + $size <= $x2 - $w - 0.2} \
                {set x [expr {$x + $pitch}]} {
            lappend squares [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    } else {
        set x [expr {($x1 + $x2 - $size) / 2.0}]
        for {set y [expr {$y1 + 0.2}]} {$y + $size <= $y2 - 0.2} \
                {set y [expr {$y + $pitch}]} {
            lappend squares [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    }
    return $squares
}

proc ::munvik::test::rings::on_tap {square taps} {
    lassign $square sx1 sy1 sx2 sy2
    foreach tap $taps {
        lassign $tap x1 y1 x2 y2
        if {$sx1 >= $x1 && $sx2 <= $x2 && $sy1 >= $y1 && $sy2 <= $y2} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# A row of fingers: diffusion under its implant, poly gates across it, and
# licon, li and mcon on every source and drain strip
proc ::munvik::test::rings::devices {x1 y1 x2 y2 type} {
    variable implants
    set items [list [shape diff $x1 $y1 $x2 $y2] \
                   [shape [dict get $implants $type] [expr {$x1 - 0.125}] \
                        [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] \
                        [expr {$y2 + 0.125}]]]
    for {set x [expr {$x1 + 0.5}]} {$x + 0.15 < $x2} {set x [expr {$x + 1.0}]} {
        lappend items [shape poly $x [expr {$y1 - 0.2}] [expr {$x + 0.15}] \
                           [expr {$y2 + 0.2}]]
    }
    for {set x [expr {$x1 + 0.1}]} {$x + 0.3 < $x2} {set x [expr {$x + 1.0}]} {
        lappend items [shape li $x [expr {$y1 + 0.2}] [expr {$x + 0.3}] \
                           [expr {$y2 - 0.2}]]
        for {set y [expr {$y1 + 0.3}]} {$y + 0.17 < $y2 - 0.2} \
                {set y [expr {$y + 0.5}]} {
            lappend items [shape licon [expr {$x + 0.065}] $y \
                               [expr {$x + 0.235}] [expr {$y + 0.17}]]
        }
    }
    return $items
}

# ------------------------------------------------------------------------------
#  Input pair
# ------------------------------------------------------------------------------
# Box 0 0 6 4 in nwell, n-tap ring tied to tail by the met1 tail bus, p-tap
# ring outside the well tied to vss through via and a met2 strap.
#   omit        rings to leave out, n_ring or p_ring
#   n_ring      ring options of the n-tap ring
#   p_ring      ring options of the p-tap ring
#   swap        1 draws the p-tap ring inside the n-tap ring
#   tail_strap  0 stops the tail bus short of the n-tap ring
#   vss_strap   0 leaves out the via and met2 strap of the p-tap ring
#   vss_tap     abutting or apart, a vss-labelled tap patch by the p-tap ring
#   short       1 joins the met1 of both rings
#   wells       nwell rectangles in place of the one over box and n-tap ring
#   devices     0 leaves out the devices
#   extra       more elements

proc ::munvik::test::rings::pair {{options {}}} {
    set options [dict merge {
        omit {} n_ring {} p_ring {} swap 0 tail_strap 1 vss_strap 1
        vss_tap {} short 0 wells {} devices 1 extra {}
    } $options]

    set items {}
    if {[dict get $options devices]} {
        lappend items {*}[devices 0.5 0.5 5.5 3.5 p]
    }

    # tail bus on the sources, with a met2 jumper over the p-tap ring when
    # the rings are swapped
    set swap [dict get $options swap]
    set reach [expr {[dict get $options tail_strap] && !$swap ? 7.2 : 6.5}]
    lappend items [shape met1 0.5 1.85 $reach 2.15] [label met1 3.0 2.0 tail]
    for {set x 0.6} {$x < 5.5} {set x [expr {$x + 2.0}]} {
        lappend items [shape mcon [expr {$x + 0.065}] 1.915 \
                           [expr {$x + 0.235}] 2.085]
    }

    set inner {-1.4 -1.4 7.4 5.4}
    set outer {-3.2 -3.2 9.2 7.2}
    set well  {-1.9 -1.9 7.9 5.9}
    if {$swap} {
        lassign [list $outer $inner] inner outer
        set well {-3.7 -3.7 9.7 7.7}
        if {[dict get $options tail_strap]} {
            lappend items [shape via 6.225 1.925 6.375 2.075] \
                [shape met2 6.1 1.85 9.1 2.15] [shape via 8.925 1.925 9.075 2.075]
        }
    }
    set wells [dict get $options wells]
    if {![llength $wells]} {
        set wells [list $well]
    }
    foreach well $wells {
        lappend items [shape nwell {*}$well]
    }

    if {"n_ring" ni [dict get $options omit]} {
        lappend items {*}[ring {*}$inner [dict merge {tap n} \
                                              [dict get $options n_ring]]]
    }
    if {"p_ring" ni [dict get $options omit]} {
        lappend items {*}[ring {*}$outer [dict merge {tap p} \
                                              [dict get $options p_ring]]]
    }

    # vss strap from the outer ring's bottom side to the met2 bus
    set y [expr {[lindex $outer 1] + 0.2}]
    if {[dict get $options vss_strap]} {
        foreach x {2.925 3.425} {
            lappend items [shape via $x [expr {$y - 0.075}] \
                               [expr {$x + 0.15}] [expr {$y + 0.075}]]
        }
        lappend items [shape met2 2.7 -4.6 3.8 [expr {$y + 0.2}]]
    }
    lappend items [shape met2 -3.5 -5.2 9.5 -4.4] [list rect 69/16 -3.5 -5.2 \
        9.5 -4.4] [label met2 0.0 -4.8 vss]

    # vss-labelled tap patch joined to the ring by diffusion or substrate only
    switch -- [dict get $options vss_tap] {
        abutting { set top -3.2 }
        apart    { set top -3.5 }
        default  { set top {} }
    }
    if {$top ne {}} {
        set bottom [expr {$top - 0.6}]
        lappend items [shape tap 4.6 $bottom 5.0 $top] \
            [shape psdm 4.475 [expr {$bottom - 0.125}] 5.125 \
                 [expr {$top + 0.125}]] \
            [shape licon 4.715 [expr {$bottom + 0.1}] 4.885 \
                 [expr {$bottom + 0.27}]] \
            [shape li 4.6 $bottom 5.0 [expr {$top - 0.25}]] \
            [label li 4.8 [expr {$bottom + 0.18}] vss]
    }

    if {[dict get $options short]} {
        lappend items [shape met1 [lindex $outer 0] 1.0 [lindex $inner 0] 1.4]
    }
    return [concat $items [dict get $options extra]]
}

# ------------------------------------------------------------------------------
#  Sink mirror
# ------------------------------------------------------------------------------
# Box 0 0 5 3, no well, p-tap ring tied to vss through via, met2, via2 and a
# labelled met3 bus.
#   ring     ring options
#   omit     1 leaves the ring out
#   strap    0 leaves out the via stack
#   extra    list of {x1 y1 x2 y2 options} for more rings
#   order    extra_first writes the extra rings ahead of the main one

proc ::munvik::test::rings::sink {{options {}}} {
    set options [dict merge {
        ring {} omit 0 strap 1 extra {} order main_first
    } $options]

    set items [devices 0.5 0.5 4.5 2.5 n]
    set rings {}
    if {![dict get $options omit]} {
        lappend rings [ring -1.2 -1.2 6.2 4.2 [dict merge {tap p} \
                                                   [dict get $options ring]]]
    }
    foreach extra [dict get $options extra] {
        lassign $extra x1 y1 x2 y2 ring_options
        set drawn [ring $x1 $y1 $x2 $y2 [dict merge {tap p} $ring_options]]
        if {[dict get $options order] eq "extra_first"} {
            set rings [linsert $rings 0 $drawn]
        } else {
            lappend rings $drawn
        }
    }
    foreach drawn $rings {
        lappend items {*}$drawn
    }

    lappend items [shape met3 -1.5 4.9 6.5 5.6] [label met3 0.0 5.25 vss]
    if {[dict get $options strap]} {
        lappend items [shape via 2.425 3.925 2.575 4.075] \
            [shape met2 2.2 3.7 2.9 5.4] \
            [shape via2 2.45 5.0 2.65 5.2]
    }
    return $items
}

# ------------------------------------------------------------------------------
#  Load mirror
# ------------------------------------------------------------------------------
# Box 0 0 4 3 in nwell, n-tap ring tied to vdd by a met1 tongue and bus.
#   ring   ring options
#   omit   1 leaves the ring out

proc ::munvik::test::rings::load {{options {}}} {
    set options [dict merge {ring {} omit 0} $options]
    set items [devices 0.5 0.5 3.5 2.5 p]
    lappend items [shape nwell -1.5 -1.5 5.5 4.5]
    if {![dict get $options omit]} {
        lappend items {*}[ring -1.1 -1.1 5.1 4.1 [dict merge {tap n} \
                                                      [dict get $options ring]]]
    }
    lappend items [shape met1 1.5 3.7 2.0 5.2] [shape met1 -1.0 5.0 5.0 5.5] \
        [label met1 0.0 5.25 vdd]
    return $items
}

# ------------------------------------------------------------------------------
#  Writing
# ------------------------------------------------------------------------------

proc ::munvik::test::rings::write {path cell items} {
    ::munvik::test::gds::write $path \
        [::munvik::test::gds::library guard_rings [dict create $cell $items]]
}
