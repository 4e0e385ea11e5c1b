# ==============================================================================
#  toml.test   TOML subset reader on crafted and locked files
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

set cases [file join $root tests cases toml]

proc case {name} {
    return [file join $::cases $name.toml]
}

proc parse {text} {
    ::munvik::toml::parse $text
}

# ------------------------------------------------------------------------------
#  Strings
# ------------------------------------------------------------------------------

test toml-1.1 {basic strings take the usual escapes} -body {
    dict get [parse {s = "a\"b\\c\nd\te\u00e9"}] s
} -result "a\"b\\c\nd\te\u00e9"

test toml-1.2 {literal strings keep backslashes} -body {
    dict get [parse {s = 'C:\temp\n'}] s
} -result {C:\temp\n}

test toml-1.3 {a hash inside a string is not a comment} -body {
    parse {s = "a # b"   # c}
} -result {s {a # b}}

test toml-1.4 {an empty string reads as empty} -body {
    parse {s = ""}
} -result {s {}}

test toml-1.5 {a three-digit \u escape fails} -body {
    parse {s = "\u00e"}
} -returnCodes error -result {toml text line 1: escape \u needs 4 hex digits}

test toml-1.6 {an unknown escape fails} -body {
    parse {s = "\q"}
} -returnCodes error -result {toml text line 1: unknown escape \q in a string}

test toml-1.7 {a surrogate \u escape fails} -body {
    parse {s = "\ud800"}
} -returnCodes error \
  -result {toml text line 1: escape \ud800 is not a Unicode scalar value}

test toml-1.8 {multi-line strings are refused} -body {
    parse {s = """x"""}
} -returnCodes error -result {toml text line 1: multi-line strings are not read}

# ------------------------------------------------------------------------------
#  Numbers and booleans
# ------------------------------------------------------------------------------

test toml-2.1 {integers drop sign and underscores} -body {
    parse "a = 27\nb = -40\nc = +5\nd = 1_000\ne = 0\nf = 0x1F"
} -result {a 27 b -40 c 5 d 1000 e 0 f 31}

test toml-2.2 {floats come back as doubles} -body {
    parse "a = 1.5\nb = 10e6\nc = 20e-12\nd = -3.0E+2\ne = 1.0"
} -result {a 1.5 b 10000000.0 c 2e-11 d -300.0 e 1.0}

test toml-2.3 {an exponent float equals its value} -body {
    set value [dict get [parse {gbw_hz = 10e6}] gbw_hz]
    list [string is double -strict $value] [expr {$value == 1e7}]
} -result {1 1}

test toml-2.4 {booleans read as true and false} -body {
    parse "a = true\nb = false"
} -result {a true b false}

test toml-2.5 {a leading zero fails} -body {
    parse {a = 01}
} -returnCodes error -result {toml text line 1: bad number 01}

test toml-2.6 {a float without fraction digits fails} -body {
    parse {a = 1.}
} -returnCodes error -result {toml text line 1: bad number 1.}

test toml-2.7 {an exponent without digits fails} -body {
    parse {a = 1e}
} -returnCodes error -result {toml text line 1: bad number 1e}

test toml-2.8 {a capitalised boolean is not a value} -body {
    parse {a = True}
} -returnCodes error -result {toml text line 1: True is not a TOML value}

test toml-2.9 {a float past the double range fails} -body {
    parse {a = 1e400}
} -returnCodes error -result {toml text line 1: number 1e400 is out of range}

test toml-2.10 {a date is refused} -body {
    parse {a = 1979-05-27}
} -returnCodes error \
  -result {toml text line 1: dates and times are not read, found 1979-05-27}

# ------------------------------------------------------------------------------
#  Arrays
# ------------------------------------------------------------------------------

test toml-3.1 {arrays nest} -body {
    parse {a = [1, [2, 3], [], ["x", 'y']]}
} -result {a {1 {2 3} {} {x y}}}

test toml-3.2 {an array spans lines with comments and a trailing comma} -body {
    parse "vdd = \[\n    1.62,  # low\n\n    1.98,  # high\n\]\nnext = 1"
} -result {vdd {1.62 1.98} next 1}

test toml-3.3 {an array holds inline tables} -body {
    parse {rows = [{name = "tt"}, {name = "ss", temp = -40}]}
} -result {rows {{name tt} {name ss temp -40}}}

test toml-3.4 {two commas in a row fail} -body {
    parse {a = [1,,2]}
} -returnCodes error -result {toml text line 1: expected a value, found ',2]'}

test toml-3.5 {a missing comma fails} -body {
    parse {a = [1 2]}
} -returnCodes error \
  -result {toml text line 1: expected , or ] after an array item, found '2]'}

test toml-3.6 {an array left open at the end of the text fails} -body {
    parse "x = 1\na = \[1,\n2"
} -returnCodes error -result {toml text line 2: array is not closed}

# ------------------------------------------------------------------------------
#  Tables and keys
# ------------------------------------------------------------------------------

test toml-4.1 {tables and dotted headers nest} -body {
    parse "top = 1\n\[a\]\nx = 1\n\[a.b\]\ny = 2\n\[c.d\]\nz = 3"
} -result {top 1 a {x 1 b {y 2}} c {d {z 3}}}

test toml-4.2 {dotted and quoted keys} -body {
    parse "a.b = 1\na.c = 2\n\"d e\" = 3\n'f'.\"g.h\" = 4\nk-1_x = 5"
} -result {a {b 1 c 2} {d e} 3 f {g.h 4} k-1_x 5}

test toml-4.3 {inline tables read as dicts} -body {
    parse {at = {temp = [-40, 27, 125], vdd = [1.62, 1.98], x.y = 1}}
} -result {at {temp {-40 27 125} vdd {1.62 1.98} x {y 1}}}

test toml-4.4 {an empty inline table reads as an empty dict} -body {
    parse {at = {}}
} -result {at {}}

test toml-4.5 {arrays of tables read as lists of dicts} -body {
    set doc [parse "\[\[spec\]\]\nname = \"a\"\n\[\[spec\]\]\nname = \"b\""]
    lmap row [dict get $doc spec] {dict get $row name}
} -result {a b}

test toml-4.6 {a sub-table goes into the last row} -body {
    ::munvik::toml::read [case rows]
} -result {title rows corner {{name tt temp 27} {name ss temp -40 supply {vdd {1.62 1.98}}}} spec {{name gbw at {temp {-40 27 125} vdd {1.62 1.98}}}}}

test toml-4.7 {a table made by a deeper header may be defined once} -body {
    parse "\[a.b\]\nx = 1\n\[a\]\ny = 2"
} -result {a {b {x 1} y 2}}

test toml-4.8 {a table made by a deeper header may not be defined twice} -body {
    parse "\[a.b\]\n\[a\]\n\[a\]"
} -returnCodes error -result {toml text line 3: table [a] is defined twice}

test toml-4.9 {a table made by dotted keys takes no header} -body {
    parse "a.b = 1\n\[a\]"
} -returnCodes error -result {toml text line 2: table [a] is defined twice}

test toml-4.10 {an inline table takes no more keys} -body {
    parse "a = {b = 1}\na.c = 2"
} -returnCodes error -result {toml text line 2: key a is already an inline table}

test toml-4.11 {an inline table takes no sub-table} -body {
    parse "a = {b = 1}\n\[a.c\]"
} -returnCodes error -result {toml text line 2: key a is already an inline table}

test toml-4.12 {an inline table with a trailing comma fails} -body {
    parse {a = {b = 1,}}
} -returnCodes error -result {toml text line 1: inline table has a trailing comma}

test toml-4.13 {an inline table must close on its line} -body {
    parse "a = {b = 1,\nc = 2}"
} -returnCodes error -result {toml text line 1: inline table is not closed on its line}

test toml-4.14 {an array value cannot become an array of tables} -body {
    parse "a = \[\]\n\[\[a\]\]"
} -returnCodes error -result {toml text line 2: key a is already an array}

test toml-4.15 {an array of tables cannot become a table} -body {
    parse "\[\[a\]\]\n\[a\]"
} -returnCodes error -result {toml text line 2: key a is already an array of tables}

test toml-4.16 {a table cannot become an array of tables} -body {
    parse "\[a\]\n\[\[a\]\]"
} -returnCodes error -result {toml text line 2: key a is already a table}

test toml-4.17 {a header cannot reach through a value} -body {
    parse "a = 1\n\[a.b\]"
} -returnCodes error -result {toml text line 2: key a is already a value}

test toml-4.18 {a key without = fails} -body {
    parse "a = 1\nb"
} -returnCodes error -result {toml text line 2: key b has no = and value}

test toml-4.19 {an unclosed header fails} -body {
    parse {[a}
} -returnCodes error \
  -result {toml text line 1: expected ] to close the table header, found the end of the file}

test toml-4.20 {text after a value fails} -body {
    parse {a = 1 2}
} -returnCodes error -result {toml text line 1: expected the end of the line, found '2'}

# ------------------------------------------------------------------------------
#  Comments and layout
# ------------------------------------------------------------------------------

test toml-5.1 {comments stand alone, after values and after headers} -body {
    parse "# head\n\n  # indented\na = 1 # after\n\[t\] # header\nb = 2#tight\n"
} -result {a 1 t {b 2}}

test toml-5.2 {CRLF line ends read like LF} -body {
    parse "a = 1\r\n\[t\]\r\nb = \"x\"\r\n"
} -result {a 1 t {b x}}

test toml-5.3 {an empty text is an empty document} -body {
    parse "# only a comment\n"
} -result {}

test toml-5.4 {parse names its text in messages} -body {
    ::munvik::toml::parse "a = 1\na = 2" inline.toml
} -returnCodes error -result {inline.toml line 2: duplicate key a}

# ------------------------------------------------------------------------------
#  Locked files
# ------------------------------------------------------------------------------

test toml-6.1 {worked examples read whole} -body {
    set doc [::munvik::toml::read [file join $root spec worked_examples.toml]]
    set telescopic [dict get $doc telescopic]
    list [dict keys $doc] [dict get $doc tolerance_pct] \
        [string is integer -strict [dict get $doc tolerance_pct]] \
        [expr {[dict get $telescopic gbw_hz] == 1e7}] \
        [expr {[dict get $telescopic cload_f] == 20e-12}] \
        [dict get $telescopic gm_id] [dict get $doc prediction tolerance_pct]
} -result {{tolerance_pct telescopic folded_cascode two_stage_miller symmetrical prediction} 5 1 1 1 10 15}

test toml-6.2 {limits file reads whole} -body {
    set doc [::munvik::toml::read \
        [file join $root signoff folded_cascode.limits.toml]]
    set specs [dict get $doc spec]
    set gain  [lindex $specs 0]
    list [dict get $doc kit] [dict get $doc library parasitics] \
        [llength [dict get $doc corner]] \
        [lmap corner [dict get $doc corner] {dict get $corner name}] \
        [llength $specs] [dict get $gain min] [dict get $gain at] \
        [dict get [lindex $specs end] name] \
        [dict get [lindex $specs 5] stretch]
} -result {sky130 rc 5 {tt ss ff sf fs} 12 50 {temp {-40 27 125} vdd {1.62 1.98}} area true}

test toml-6.3 {sign-off set-up reads whole} -body {
    set doc [::munvik::toml::read [file join $root signoff folded_cascode.toml]]
    list [dict get $doc include] [dict get $doc library cells] \
        [llength [dict get $doc fault]] \
        [dict get [lindex [dict get $doc cell] end] layout]
} -result {signoff/folded_cascode.limits.toml {input_pair sink_mirror cascodes\
    load_mirror tail_mirror bias folded_cascode} 6 {}}

# ------------------------------------------------------------------------------
#  Garbled and missing files
# ------------------------------------------------------------------------------

test toml-7.1 {a key without value fails on its line} -body {
    ::munvik::toml::read [case no_value]
} -returnCodes error -result "[case no_value] line 6: key tolerance_pct has no value"

test toml-7.2 {an unterminated string fails on its line} -body {
    ::munvik::toml::read [case open_string]
} -returnCodes error \
  -result "[case open_string] line 7: string is not closed on its line"

test toml-7.3 {an unterminated array fails on its opening line} -body {
    ::munvik::toml::read [case open_array]
} -returnCodes error -result "[case open_array] line 6: array is not closed"

test toml-7.4 {a number with two points fails on its line} -body {
    ::munvik::toml::read [case bad_number]
} -returnCodes error -result "[case bad_number] line 7: bad number 1.2.3"

test toml-7.5 {a duplicate key fails on its second line} -body {
    ::munvik::toml::read [case duplicate_key]
} -returnCodes error -result "[case duplicate_key] line 9: duplicate key corner.vdd"

test toml-7.6 {a table defined twice fails on its second header} -body {
    ::munvik::toml::read [case table_twice]
} -returnCodes error \
  -result "[case table_twice] line 11: table \[telescopic\] is defined twice"

test toml-7.7 {an unquoted word fails on its line} -body {
    ::munvik::toml::read [case bare_word]
} -returnCodes error -result "[case bare_word] line 6: rc is not a TOML value"

test toml-7.8 {a missing file fails with its path} -body {
    ::munvik::toml::read [case missing]
} -returnCodes error -result "toml file [case missing] does not exist"

test toml-7.9 {a folder in place of a file fails with its path} -body {
    ::munvik::toml::read $cases
} -returnCodes error -result "toml file $cases does not exist"

test toml-7.10 {garbled reads carry an error code} -body {
    catch {::munvik::toml::read [case bare_word]} message options
    dict get $options -errorcode
} -result {MUNVIK TOML}

cleanupTests
