# ==============================================================================
#  guard_rings.test   Tests of the guard ring check and GDS reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
source [file join $root tests support gds_writer.tcl]
source [file join $root tests cases guard_rings layouts.tcl]

set cases   [file join $root tests cases guard_rings]
set scratch [file join $root build tests guard_rings]
file delete -force $scratch
file mkdir $scratch

proc record {name} {
    return [file join $::cases $name.groups]
}

proc gds_path {name} {
    return [file join $::scratch $name.gds]
}

# Writes the crafted layout and runs the check on it
proc check {name cell items record} {
    ::munvik::test::rings::write [gds_path $name] $cell $items
    return [::munvik::check::guard_rings::main [gds_path $name] [record $record]]
}

proc library_bytes {cell items} {
    ::munvik::test::gds::library guard_rings [dict create $cell $items]
}

proc write_bytes {name bytes} {
    ::munvik::test::gds::write [gds_path $name] $bytes
}

proc pair {args} { ::munvik::test::rings::pair $args }
proc sink {args} { ::munvik::test::rings::sink $args }
proc load {args} { ::munvik::test::rings::load $args }

# ------------------------------------------------------------------------------
#  GDS reader
# ------------------------------------------------------------------------------

test gds-1.1 {real8 decodes the units Magic writes} -body {
    binary scan [binary format H* 3e4189374bc6a7f0 ] cu8 bytes
    binary scan [binary format H* 3944b82fa09b5a54] cu8 meters
    list [::munvik::check::gds::real8 $bytes] \
        [::munvik::check::gds::real8 $meters]
} -result {0.001 1e-9}

test gds-1.2 {real8 keeps the sign} -body {
    binary scan [::munvik::test::gds::real8 -2.5] cu8 bytes
    ::munvik::check::gds::real8 $bytes
} -result -2.5

test gds-2.1 {a five-point box is one rectangle} -body {
    ::munvik::check::gds::decompose {0 0 0 5 10 5 10 0 0 0}
} -result {{0 0 10 5}}

test gds-2.2 {an L polygon is cut into slabs} -body {
    lsort [::munvik::check::gds::decompose {0 0 10 0 10 2 2 2 2 8 0 8 0 0}]
} -result {{0 0 10 2} {0 2 2 8}}

test gds-2.3 {a keyhole ring keeps its hole} -body {
    lsort [::munvik::check::gds::decompose {
        0 0 10 0 10 10 0 10 0 5 2 5 2 8 8 8 8 2 2 2 2 5 0 5 0 0
    }]
} -result {{0 0 10 2} {0 2 2 8} {0 8 10 10} {8 2 10 8}}

test gds-2.4 {a slanted edge fails} -body {
    ::munvik::check::gds::decompose {0 0 10 0 5 5 0 0}
} -returnCodes error -result {edge (10, 0) to (5, 5) is neither horizontal nor vertical}

test gds-2.6 {a slanted first edge of a five-point boundary fails} -body {
    ::munvik::check::gds::decompose {0 0 10 5 10 10 0 10 0 0}
} -returnCodes error -result {edge (0, 0) to (10, 5) is neither horizontal nor vertical}

test gds-2.5 {an unclosed boundary fails} -body {
    ::munvik::check::gds::decompose {0 0 10 0 10 10 0 10 0 1}
} -returnCodes error -match glob -result {*not closed*}

test gds-3.1 {a Magic-like file reads back its shapes and labels} -body {
    write_bytes read [library_bytes top {
        {rect 65/44 0 0 2 0.34}
        {polygon 68/20 {0 0 1 0 1 1 0.5 1 0.5 0.5 0 0.5}}
        {text 68/5 0.25 0.17 vss}
    }]
    set library [::munvik::check::gds::read [gds_path read]]
    set top [::munvik::check::gds::structure $library top]
    list [::munvik::check::gds::micrometres $library] \
        [dict get $top shapes 65/44] [lsort [dict get $top shapes 68/20]] \
        [dict get $top texts]
} -result {0.001 {{0 0 2000 340}} {{0 0 1000 500} {500 500 1000 1000}} {{68 5 250 170 vss}}}

test gds-3.2 {zero padding after ENDLIB is accepted} -body {
    write_bytes padded [library_bytes top {{rect 65/44 0 0 1 1}}][string repeat \0 64]
    dict keys [dict get [::munvik::check::gds::read [gds_path padded]] structures]
} -result top

# Library of one box with the given element bytes put before its ENDSTR
proc with_element {element} {
    set bytes [library_bytes top {{rect 65/44 0 0 1 1}}]
    return [string range $bytes 0 end-8]$element[string range $bytes end-7 end]
}

# Text records in the order KLayout writes them, PRESENTATION a bit array
proc text_records {presentation} {
    set record ::munvik::test::gds::record
    list [$record TEXT][$record LAYER 68][$record TEXTTYPE 5] $presentation \
        [$record STRANS 0][$record MAG 0.5][$record XY {-1250 340}][$record \
        STRING vbn][$record ENDEL]
}

test gds-3.3 {a text with a bit-array PRESENTATION reads back} -body {
    lassign [text_records [::munvik::test::gds::record PRESENTATION 5]] \
        head presentation tail
    binary scan $presentation SucucuSu length code type flags
    write_bytes presentation [with_element $head$presentation$tail]
    set library [::munvik::check::gds::read [gds_path presentation]]
    list [format 0x%02x $code] $type $flags \
        [dict get [::munvik::check::gds::structure $library top] texts]
} -result {0x17 1 5 {{68 5 -1250 340 vbn}}}

set four_byte_presentation [binary format SSI 8 0x1703 5]
set four_byte_text [with_element [join [text_records $four_byte_presentation] {}]]
set presentation_at [string first $four_byte_presentation $four_byte_text]

test gds-3.4 {a PRESENTATION of data type 3 fails} -body {
    write_bytes presentation_int4 $four_byte_text
    ::munvik::check::gds::read [gds_path presentation_int4]
} -returnCodes error -match glob -result "GDS file */presentation_int4.gds:\
    PRESENTATION record at byte $presentation_at has data type 3, not 1"

# ------------------------------------------------------------------------------
#  Enclosure
# ------------------------------------------------------------------------------
# A 10 by 10 band of width 1 around the target 2 2 8 8, in database units

set band {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 9}}

test enclosure-1.1 {abutting sides close the loop} -body {
    ::munvik::check::guard_rings::enclosure $band {{2 2 8 8}}
} -result {}

test enclosure-1.2 {a gap of one unit opens it} -body {
    ::munvik::check::guard_rings::enclosure \
        [lreplace $band 0 0 {0 0 5 1} {6 0 10 1}] {{2 2 8 8}}
} -result {5.5 0.5}

test enclosure-1.3 {sides meeting only at corners leave it open} -body {
    ::munvik::check::guard_rings::enclosure \
        {{1 0 9 1} {1 9 9 10} {0 1 1 9} {9 1 10 9}} {{2 2 8 8}}
} -match glob -result {* *}

test enclosure-1.4 {an obstacle over the whole target does not count} -body {
    ::munvik::check::guard_rings::enclosure {{2 2 8 8}} {{2 2 8 8}}
} -match glob -result {* *}

# ------------------------------------------------------------------------------
#  Complete rings
# ------------------------------------------------------------------------------

test rings-1.1 {complete pair rings pass} -body {
    check pair_complete input_pair [pair] input_pair
} -result 0 -output [join {
    {input_pair   devices diffusion in boxes     PASS}
    {input_pair   n_ring  n-tap tied to tail     PASS}
    {input_pair   p_ring  p-tap tied to vss      PASS}
    {guard_rings: PASS} {}} \n]

test rings-1.2 {complete sink ring passes} -body {
    check sink_complete sink_mirror [sink] sink_mirror
} -result 0 -output [join {
    {sink_mirror  devices diffusion in boxes     PASS}
    {sink_mirror  p_ring  p-tap tied to vss      PASS}
    {guard_rings: PASS} {}} \n]

test rings-1.3 {complete load ring passes} -body {
    check load_complete load_mirror [load] load_mirror
} -result 0 -output [join {
    {load_mirror  devices diffusion in boxes     PASS}
    {load_mirror  n_ring  n-tap tied to vdd      PASS}
    {guard_rings: PASS} {}} \n]

test rings-1.4 {a ring drawn as one keyhole polygon passes} -body {
    check pair_polygon input_pair [pair p_ring {form polygon}] input_pair
} -result 0 -match glob -output {*p_ring*PASS*guard_rings: PASS*}

test rings-1.5 {a box that leaves out devices fails} -body {
    check pair_short_box input_pair [pair] short_box
} -result 1 -match glob \
  -output {*devices*FAIL*1 diffusion shape outside every group box, the first at (0.500, 0.500) um*}

# ------------------------------------------------------------------------------
#  Deleted rings
# ------------------------------------------------------------------------------

test rings-2.1 {the pair without its n-tap ring fails} -body {
    check pair_no_n input_pair [pair omit n_ring] input_pair
} -result 1 -output [join {
    {input_pair   devices diffusion in boxes     PASS}
    {input_pair   n_ring  n-tap tied to tail     FAIL}
    {    no n-tap loop around the group box}
    {input_pair   p_ring  p-tap tied to vss      PASS}
    {guard_rings: FAIL (1 problem)} {}} \n]

test rings-2.2 {the pair without its p-tap ring fails} -body {
    check pair_no_p input_pair [pair omit p_ring] input_pair
} -result 1 -output [join {
    {input_pair   devices diffusion in boxes     PASS}
    {input_pair   n_ring  n-tap tied to tail     PASS}
    {input_pair   p_ring  p-tap tied to vss      FAIL}
    {    no p-tap loop around n_ring}
    {guard_rings: FAIL (1 problem)} {}} \n]

test rings-2.3 {the pair without both rings fails twice} -body {
    check pair_no_rings input_pair [pair omit {n_ring p_ring}] input_pair
} -result 1 -match glob -output {*guard_rings: FAIL (2 problems)*}

test rings-2.4 {the sink without its ring fails} -body {
    check sink_no_ring sink_mirror [sink omit 1] sink_mirror
} -result 1 -match glob \
  -output {*p_ring*FAIL*no p-tap loop around the group box*FAIL (1 problem)*}

test rings-2.5 {the load without its ring fails} -body {
    check load_no_ring load_mirror [load omit 1] load_mirror
} -result 1 -match glob \
  -output {*n_ring*FAIL*no n-tap loop around the group box*FAIL (1 problem)*}

# ------------------------------------------------------------------------------
#  Gaps
# ------------------------------------------------------------------------------

test rings-3.1 {a gap in the p-tap ring fails and is located} -body {
    check pair_gap_p input_pair [pair p_ring {gap bottom}] input_pair
} -result 1 -match glob -output {*p_ring*FAIL
    the p-tap loop around n_ring is open near (3.000, -3.000) um
*FAIL (1 problem)*}

test rings-3.2 {a gap of 1 nm in the n-tap ring fails} -body {
    check pair_gap_n input_pair [pair n_ring {gap left gap_width 0.001}] \
        input_pair
} -result 1 -match glob \
  -output {*n_ring*FAIL*n-tap loop around the group box is open near (-1.200, 2.0*}

test rings-3.3 {ring sides meeting only at corners fail} -body {
    check pair_corners input_pair [pair p_ring {form corners}] input_pair
} -result 1 -match glob -output {*p_ring*FAIL*open near*}

test rings-3.4 {a gap in the sink ring fails} -body {
    check sink_gap sink_mirror [sink ring {gap top}] sink_mirror
} -result 1 -match glob -output {*open near (2.500, 4.000) um*}

test rings-3.5 {a gap in the load ring fails} -body {
    check load_gap load_mirror [load ring {gap right}] load_mirror
} -result 1 -match glob -output {*open near*}

# ------------------------------------------------------------------------------
#  Tap type and nesting
# ------------------------------------------------------------------------------

test rings-4.1 {an n-tap ring drawn under psdm fails} -body {
    check pair_wrong_n input_pair [pair n_ring {tap p}] input_pair
} -result 1 -output [join {
    {input_pair   devices diffusion in boxes     PASS}
    {input_pair   n_ring  n-tap tied to tail     FAIL}
    {    no n-tap loop around the group box, a closed p-tap loop in nwell is there instead}
    {input_pair   p_ring  p-tap tied to vss      PASS}
    {guard_rings: FAIL (1 problem)} {}} \n]

test rings-4.2 {a sink ring of n-tap fails} -body {
    check sink_wrong sink_mirror [sink ring {tap n}] sink_mirror
} -result 1 -match glob \
  -output {*no p-tap loop around the group box, a closed n-tap loop outside nwell is there instead*}

test rings-4.3 {a load ring of p-tap fails} -body {
    check load_wrong load_mirror [load ring {tap p}] load_mirror
} -result 1 -match glob -output {*n_ring*FAIL*no n-tap loop*}

test rings-4.4 {rings swapped in nesting fail} -body {
    check pair_swapped input_pair [pair swap 1] input_pair
} -result 1 -match glob -output {*n_ring*PASS*p_ring*FAIL
    p_ring encloses the group box but not n_ring
    p_ring tap lies in nwell near*}

test rings-4.5 {an n-tap ring outside the nwell fails} -body {
    check pair_small_well input_pair [pair wells {{-0.3 -0.3 6.3 4.3}}] \
        input_pair
} -result 1 -match glob -output {*n_ring*FAIL
    n_ring tap is not in nwell near*}

test rings-4.6 {p-devices in a well apart from the n-tap ring's fail} -body {
    check pair_two_wells input_pair [pair wells {
        {-1.9 -1.9 7.9 -0.5} {-1.9 4.5 7.9 5.9} {-1.9 -0.5 -0.5 4.5}
        {6.5 -0.5 7.9 4.5} {-0.3 -0.3 6.3 4.3}
    }] input_pair
} -result 1 -match glob -output {*n_ring*FAIL
    p-diffusion in the group box lies outside the nwell of n_ring near*}

test rings-4.7 {a pair box without p-diffusion fails} -body {
    check pair_no_devices input_pair [pair devices 0] input_pair
} -result 1 -match glob \
  -output {*the group box holds no p-diffusion for the nwell of n_ring to hold*}

test rings-4.8 {an n-tap ring partly under psdm fails} -body {
    check pair_both_implants input_pair \
        [pair extra {{rect 94/20 -1.6 1.0 -0.8 2.0}}] input_pair
} -result 1 -match glob \
  -output {*n_ring*FAIL
    n_ring tap lies under psdm as well near (-1.200, 1.500) um
*}

# ------------------------------------------------------------------------------
#  Contacts and metal loop
# ------------------------------------------------------------------------------

test rings-5.1 {a side without licon fails} -body {
    check pair_no_licon input_pair [pair p_ring {licon_skip left}] input_pair
} -result 1 -match glob \
  -output {*p_ring has no licon under li on its left side
guard_rings: FAIL (1 problem)*}

test rings-5.4 {a ring without any licon fails once} -body {
    check pair_no_licons input_pair \
        [pair p_ring {licon_skip {left right bottom top}}] input_pair
} -result 1 -match glob -output {*p_ring*FAIL
    p_ring has no licon under li on its tap
guard_rings: FAIL (1 problem)*}

test rings-5.2 {a side without mcon fails} -body {
    check pair_no_mcon input_pair [pair n_ring {mcon_skip top}] input_pair
} -result 1 -match glob \
  -output {*n_ring has no mcon on its li on its top side
*FAIL (1 problem)*}

test rings-5.3 {an open met1 loop fails} -body {
    check pair_met1_gap input_pair [pair p_ring {met1_gap right}] input_pair
} -result 1 -match glob \
  -output {*the met1 loop of p_ring around n_ring is open near (9.000, 2.000) um*}

# ------------------------------------------------------------------------------
#  Ties to the net
# ------------------------------------------------------------------------------

test rings-6.1 {the pair's p-tap ring without its vss strap fails} -body {
    check pair_no_vss input_pair [pair vss_strap 0] input_pair
} -result 1 -output [join {
    {input_pair   devices diffusion in boxes     PASS}
    {input_pair   n_ring  n-tap tied to tail     PASS}
    {input_pair   p_ring  p-tap tied to vss      FAIL}
    {    the metal of p_ring does not reach a label vss through metal and contacts}
    {guard_rings: FAIL (1 problem)} {}} \n]

test rings-6.2 {the pair's n-tap ring without its tail strap fails} -body {
    check pair_no_tail input_pair [pair tail_strap 0] input_pair
} -result 1 -match glob \
  -output {*n_ring*FAIL*does not reach a label tail*FAIL (1 problem)*}

test rings-6.3 {the sink ring without its via stack fails} -body {
    check sink_no_strap sink_mirror [sink strap 0] sink_mirror
} -result 1 -match glob -output {*does not reach a label vss*}

test rings-6.4 {a vss tap abutting the ring does not tie it through diffusion} -body {
    check pair_vss_tap input_pair [pair vss_strap 0 vss_tap abutting] input_pair
} -result 1 -match glob \
  -output {*p_ring*FAIL*does not reach a label vss through metal and contacts*}

test rings-6.5 {a vss tap beside the ring does not tie it through substrate} -body {
    check pair_vss_apart input_pair [pair vss_strap 0 vss_tap apart] input_pair
} -result 1 -match glob \
  -output {*p_ring*FAIL*does not reach a label vss through metal and contacts*}

test rings-6.6 {rings shorted together fail} -body {
    check pair_short input_pair [pair short 1] input_pair
} -result 1 -match glob \
  -output {*n_ring reaches tail and also vss, a short*p_ring reaches vss and also tail, a short*}

test rings-6.7 {the n-tap ring takes its net from the group's source} -body {
    set channel [open [record input_pair]]
    set text [string map {{source tail} {source fold_p}} [read $channel]]
    close $channel
    set channel [open [file join $::scratch fold_p.groups] w]
    puts -nonewline $channel $text
    close $channel
    ::munvik::test::rings::write [gds_path pair_fold_p] input_pair [pair]
    ::munvik::check::guard_rings::main [gds_path pair_fold_p] \
        [file join $::scratch fold_p.groups]
} -result 1 -match glob \
  -output {*n_ring  n-tap tied to fold_p*does not reach a label fold_p*(it reaches tail)*}

# ------------------------------------------------------------------------------
#  Ring choice
# ------------------------------------------------------------------------------
# Two p-tap loops around the sink, one tied to vss and one floating. The
# inner loop is the guard ring whichever is written first.

set floating {-2.2 -2.2 7.2 5.2 {}}

test rings-7.1 {the inner tied ring is taken, main ring first} -body {
    check sink_two_a sink_mirror [sink extra [list $floating]] sink_mirror
} -result 0 -match glob -output {*p_ring*PASS*}

test rings-7.2 {the inner tied ring is taken, floating ring first} -body {
    check sink_two_b sink_mirror [sink extra [list $floating] order extra_first] \
        sink_mirror
} -result 0 -match glob -output {*p_ring*PASS*}

test rings-7.3 {the inner floating ring is taken, main ring first} -body {
    check sink_two_c sink_mirror [sink strap 0 extra {{-0.8 -0.8 5.8 3.8 {}}}] \
        sink_mirror
} -result 1 -match glob -output {*does not reach a label vss*}

test rings-7.4 {the inner floating ring is taken, floating ring first} -body {
    check sink_two_d sink_mirror [sink strap 0 extra {{-0.8 -0.8 5.8 3.8 {}}} \
        order extra_first] sink_mirror
} -result 1 -match glob -output {*does not reach a label vss*}

# ------------------------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------------------------

proc failure {gds groups} {
    ::munvik::check::guard_rings::main $gds $groups
}

set good [library_bytes input_pair [pair]]
set boundary [string first [binary format SS 4 0x0800] $good]

test input-1.1 {a missing GDS fails} -body {
    failure [gds_path absent] [record input_pair]
} -result 1 -match glob \
  -output "guard_rings: GDS file */absent.gds does not exist\nguard_rings: FAIL (1 problem)\n"

# Good bytes with a new length on the first BOUNDARY record
proc relength {length} {
    string replace $::good $::boundary [expr {$::boundary + 1}] \
        [binary format S $length]
}

test input-1.2 {a bad record length fails} -body {
    write_bytes bad_length [relength 5]
    failure [gds_path bad_length] [record input_pair]
} -result 1 -match glob \
  -output "guard_rings: GDS file */bad_length.gds has a bad record length 5 at byte $boundary\n*"

test input-1.14 {a record length of 2 fails} -body {
    write_bytes length_2 [relength 2]
    failure [gds_path length_2] [record input_pair]
} -result 1 -match glob \
  -output "guard_rings: GDS file */length_2.gds has a bad record length 2 at byte $boundary\n*"

test input-1.15 {a record length of 0 fails} -body {
    write_bytes length_0 [relength 0]
    failure [gds_path length_0] [record input_pair]
} -result 1 -match glob \
  -output "guard_rings: GDS file */length_0.gds has a bad record length 0 at byte $boundary\n*"

test input-1.16 {a header-only record of length 4 is read} -body {
    write_bytes length_4 $good
    binary scan $good @${boundary}Su length
    set library [::munvik::check::gds::read [gds_path length_4]]
    set shapes [dict get [::munvik::check::gds::structure $library input_pair] \
                    shapes]
    list $length [expr {[dict size $shapes] > 0}]
} -result {4 1}

test input-1.3 {an unknown record fails} -body {
    write_bytes unknown_record [string range $good 0 $boundary-1][binary format \
        SS 4 0x4200][string range $good $boundary end]
    failure [gds_path unknown_record] [record input_pair]
} -result 1 -match glob \
  -output "guard_rings: GDS file */unknown_record.gds has an unknown record type 0x42 at byte $boundary\n*"

test input-1.4 {a file cut inside a record fails} -body {
    write_bytes truncated [string range $good 0 [expr {$boundary + 20}]]
    failure [gds_path truncated] [record input_pair]
} -result 1 -match glob -output "guard_rings: GDS file */truncated.gds is truncated*"

# HEADER of 6 bytes, then a BGNLIB header that claims 28 bytes with 4 left
test input-1.17 {a cut record names its length and the bytes left} -body {
    ::munvik::check::gds::parse cut.gds [binary format SccSScc \
        6 0x00 0x02 600 28 0x01 0x02]
} -returnCodes error \
  -result {GDS file cut.gds is truncated: the record at byte 6 needs 28 bytes, 4 remain}

test input-1.5 {a file ending before ENDLIB fails} -body {
    write_bytes no_endlib [string range $good 0 end-4]
    failure [gds_path no_endlib] [record input_pair]
} -result 1 -match glob -output "guard_rings: GDS file */no_endlib.gds ends*before ENDLIB*"

test input-1.6 {an empty file fails} -body {
    write_bytes empty {}
    failure [gds_path empty] [record input_pair]
} -result 1 -match glob -output "guard_rings: GDS file */empty.gds is empty*"

test input-1.7 {data after ENDLIB fails} -body {
    write_bytes trailing $good[binary format SS 4 0x0400]
    failure [gds_path trailing] [record input_pair]
} -result 1 -match glob -output "*holds data after ENDLIB*"

test input-1.8 {a record of the wrong data type fails} -body {
    write_bytes wrong_type [string replace $good [expr {$boundary + 3}] \
        [expr {$boundary + 3}] [binary format c 2]]
    failure [gds_path wrong_type] [record input_pair]
} -result 1 -match glob -output "*BOUNDARY record at byte $boundary has data type 2, not 0*"

test input-1.9 {a record out of place fails} -body {
    write_bytes out_of_place [string range $good 0 $boundary-1][::munvik::test::gds::record \
        XY {0 0}][string range $good $boundary end]
    failure [gds_path out_of_place] [record input_pair]
} -result 1 -match glob -output "*XY at byte $boundary is out of place in structure input_pair*"

test input-1.10 {a slanted boundary fails naming its layer} -body {
    check slanted input_pair [linsert [pair] 0 {polygon 65/44 {0 0 1 0 0.5 1}}] \
        input_pair
} -result 1 -match glob -output "*slanted.gds: BOUNDARY at byte * in structure input_pair on 65/44: edge (1000, 0) to (500, 1000) is neither*"

test input-1.11 {a path element fails} -body {
    check path input_pair [linsert [pair] 0 {path 68/20 0.2 {0 0 5 0}}] input_pair
} -result 1 -match glob -output "*PATH at byte * in structure input_pair is an element this reader does not take*"

test input-1.12 {hierarchy in the group cell fails} -body {
    write_bytes hierarchy [::munvik::test::gds::library guard_rings [dict create \
        device {{rect 65/20 0 0 1 1}} input_pair [linsert [pair] 0 {sref device 1 1}]]]
    failure [gds_path hierarchy] [record input_pair]
} -result 1 -match glob -output "*structure input_pair in GDS file */hierarchy.gds is not flat: it holds 1 reference, the first a SREF of device*"

test input-1.13 {a GDS without the record's cell fails} -body {
    ::munvik::test::rings::write [gds_path other_cell] input_pair [pair]
    failure [gds_path other_cell] [record wrong_cell]
} -result 1 -match glob -output "*holds no structure named tail_mirror (it holds input_pair)*"

test input-2.1 {a missing record fails} -body {
    ::munvik::test::rings::write [gds_path pair_record] input_pair [pair]
    failure [gds_path pair_record] [record absent]
} -result 1 -match glob \
  -output "guard_rings: groups record */absent.groups does not exist\nguard_rings: FAIL (1 problem)\n"

test input-2.2 {a garbled record fails} -body {
    failure [gds_path pair_record] [record garbled]
} -result 1 -match glob -output "*groups record */garbled.groups is not a Tcl dict*"

test input-2.3 {a record without groups fails} -body {
    failure [gds_path pair_record] [record no_groups]
} -result 1 -match glob -output "*groups record */no_groups.groups has no groups*"

test input-2.4 {a record without the cell's group fails} -body {
    failure [gds_path pair_record] [record missing_group]
} -result 1 -match glob -output "*groups record */missing_group.groups holds no group named input_pair*"

test input-2.5 {a group without a box fails} -body {
    failure [gds_path pair_record] [record no_box]
} -result 1 -match glob -output "*group input_pair has no box*"

test input-2.6 {a reversed box fails} -body {
    failure [gds_path pair_record] [record bad_box]
} -result 1 -match glob -output "*group input_pair box '6 0 0 4' is not x1 y1 x2 y2*"

test input-2.10 {a box of zero width fails} -body {
    failure [gds_path pair_record] [record zero_width]
} -result 1 -match glob \
  -output "*group input_pair box '3 0 3 4' is not x1 y1 x2 y2 with x1 < x2 and y1 < y2\n*"

test input-2.11 {a box of zero height fails} -body {
    failure [gds_path pair_record] [record zero_height]
} -result 1 -match glob \
  -output "*group input_pair box '0 2 6 2' is not x1 y1 x2 y2 with x1 < x2 and y1 < y2\n*"

test input-2.12 {a box one database unit on a side is read} -body {
    dict get [::munvik::check::guard_rings::read_record [record unit_box]] \
        groups input_pair box
} -result {3 2 3.001 2.001}

test input-2.13 {a box narrower than one database unit fails} -body {
    failure [gds_path pair_record] [record sub_unit_width]
} -result 1 -match glob \
  -output "*group input_pair box '3 0 3.0004 4' is narrower than one database unit of the GDS*"

test input-2.14 {a box holding a word fails} -body {
    ::munvik::check::guard_rings::read_record [record word_box]
} -returnCodes error -match glob \
  -result "groups record */word_box.groups: group input_pair box '0 0 6 x' is not four numbers"

test input-2.15 {a box of three numbers fails} -body {
    failure [gds_path pair_record] [record three_box]
} -result 1 -match glob \
  -output "*group input_pair box '0 0 6' is not four numbers\n*"

test input-2.7 {a kind without a ring list fails} -body {
    failure [gds_path pair_record] [record unknown_kind]
} -result 1 -match glob -output "*group input_pair is of kind cascode_stack, which has no ring list*"

test input-2.8 {a pair without its source net fails} -body {
    failure [gds_path pair_record] [record no_source]
} -result 1 -match glob -output "*group input_pair of kind pmos_pair has no source net for its n_ring*"

test input-2.9 {units that disagree with the GDS fail} -body {
    failure [gds_path pair_record] [record wrong_units]
} -result 1 -match glob -output "*groups record gives units 0.005 um but GDS file * has 0.001 um per database unit*"

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc munvik {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin munvik] \
                    {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        set output [string trimright [string range $output 0 \
            [string last "child process exited abnormally" $output]-1]]
    }
    return [list $status [lindex [split $output \n] end]]
}

test command-1.1 {munvik check guard_rings exits 0 on a pass} -body {
    munvik check guard_rings --gds [gds_path pair_complete] \
        --groups [record input_pair]
} -result {0 {guard_rings: PASS}}

test command-1.2 {munvik check guard_rings exits 1 on a failure} -body {
    munvik check guard_rings --gds [gds_path pair_no_vss] \
        --groups [record input_pair]
} -result {1 {guard_rings: FAIL (1 problem)}}

# ------------------------------------------------------------------------------
#  Layouts built by munvik
# ------------------------------------------------------------------------------
# The small variant is built by the layout command and checked as Magic wrote
# it, then written again with one feature taken out.

set real [file join $scratch real]

proc build_real {} {
    if {![file exists [file join $::real sink_mirror.groups]]} {
        exec [info nameofexecutable] [file join $::root bin munvik] layout \
            --sizing [file join $::root tests cases small_sizing.tcl] \
            --out $::real
    }
}

# Rewrites a built cell without the shapes or labels that drop accepts
proc rewrite {cell name drop} {
    set library [::munvik::check::gds::read [file join $::real $cell.gds]]
    set structure [::munvik::check::gds::structure $library $cell]
    set items {}
    dict for {layer rectangles} [dict get $structure shapes] {
        foreach rectangle $rectangles {
            if {![{*}$drop $structure shape $layer $rectangle]} {
                lappend items [list rect $layer {*}[lmap value $rectangle {
                    expr {$value / 1000.0}
                }]]
            }
        }
    }
    foreach text [dict get $structure texts] {
        lassign $text layer texttype x y string
        if {![{*}$drop $structure text $layer/$texttype $string]} {
            lappend items [list text $layer/$texttype [expr {$x / 1000.0}] \
                               [expr {$y / 1000.0}] $string]
        }
    }
    ::munvik::test::rings::write [gds_path $name] $cell $items
    return [gds_path $name]
}

proc keep_all {structure kind layer value} {
    return 0
}

# the n-tap ring: tap under nsdm
proc n_tap {structure kind layer value} {
    if {$kind ne "shape" || $layer ne "65/44"} {
        return 0
    }
    foreach implant [dict get $structure shapes 93/44] {
        if {[::munvik::check::guard_rings::overlap $value $implant]} {
            return 1
        }
    }
    return 0
}

proc vss_label {structure kind layer value} {
    expr {$kind eq "text" && $value eq "vss"}
}

test real-1.1 {the small layouts built by munvik pass} -body {
    build_real
    lmap cell {input_pair sink_mirror} {
        ::munvik::check::guard_rings::main [file join $::real $cell.gds] \
            [file join $::real $cell.groups]
    }
} -result {0 0} -match glob -output [join {
    {input_pair   devices diffusion in boxes     PASS}
    {input_pair   n_ring  n-tap tied to tail     PASS}
    {input_pair   p_ring  p-tap tied to vss      PASS}
    {guard_rings: PASS}
    {sink_mirror  devices diffusion in boxes     PASS}
    {sink_mirror  p_ring  p-tap tied to vss      PASS}
    {guard_rings: PASS} {}} \n]

test real-1.2 {a built pair read and written again still passes} -body {
    build_real
    ::munvik::check::guard_rings::main [rewrite input_pair real_copy keep_all] \
        [file join $::real input_pair.groups]
} -result 0 -match glob -output {*guard_rings: PASS*}

test real-1.3 {a built pair without its n-tap ring fails} -body {
    build_real
    ::munvik::check::guard_rings::main [rewrite input_pair real_no_n n_tap] \
        [file join $::real input_pair.groups]
} -result 1 -match glob \
  -output {*n_ring*FAIL*no n-tap loop around the group box*p_ring*PASS*}

test real-1.4 {a built sink without its vss label fails} -body {
    build_real
    ::munvik::check::guard_rings::main [rewrite sink_mirror real_no_vss vss_label] \
        [file join $::real sink_mirror.groups]
} -result 1 -match glob \
  -output {*p_ring*FAIL*does not reach a label vss through metal and contacts*}

test real-1.5 {a built pair whose record box is a quarter wide fails} -body {
    build_real
    set channel [open [file join $::real input_pair.groups] r]
    set record [read $channel]
    close $channel
    lassign [dict get $record groups input_pair box] x1 y1 x2 y2
    dict set record groups input_pair box \
        [list $x1 $y1 [expr {$x1 + ($x2 - $x1) / 4.0}] $y2]
    set path [file join $::scratch real_quarter_box.groups]
    set channel [open $path w]
    puts $channel $record
    close $channel
    ::munvik::check::guard_rings::main [file join $::real input_pair.gds] $path
} -result 1 -match glob -output {*devices*FAIL*outside every group box*}

cleanupTests
