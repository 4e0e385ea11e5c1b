# ==============================================================================
#  toml.tcl   TOML subset reader of the locked files
# ==============================================================================

namespace eval ::munvik::toml {
    variable text {}
    variable name {}
    variable pos  0

    # Nodes of the document being read, by path
    variable kind
    variable origin
    variable frozen
    variable keys
    variable count
    variable scalar
}

# ------------------------------------------------------------------------------
#  Entry points
# ------------------------------------------------------------------------------
# A table comes back as a dict, an array of tables as a list of dicts and an
# array as a list. Nothing in the result marks which is which, so the caller
# relies on the layout of the file it reads, as `dict get $doc spec` gives the
# [[spec]] rows. Integers and floats come back in Tcl's canonical form (10e6
# reads as 10000000.0) and booleans as true or false.

proc ::munvik::toml::read {path} {
    if {![file isfile $path]} {
        error "toml file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "toml file $path cannot be read: $channel"
    }
    try {
        fconfigure $channel -encoding utf-8
        set source [::read $channel]
    } finally {
        close $channel
    }
    return [parse $source $path]
}

proc ::munvik::toml::parse {source {label {toml text}}} {
    namespace upvar ::munvik::toml text text name name pos pos
    reset
    set text [string map [list \r\n \n] $source]
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }
    set name $label
    set pos  0
    make {} table implicit

    set table {}
    while {1} {
        skip_blank
        if {$pos >= [string length $text]} {
            break
        }
        if {[string range $text $pos $pos+1] eq "\[\["} {
            set table [tables_header]
        } elseif {[string index $text $pos] eq "\["} {
            set table [table_header]
        } else {
            key_value $table
        }
        end_of_line
    }

    set document [plain {}]
    reset
    return $document
}

# ------------------------------------------------------------------------------
#  Node store
# ------------------------------------------------------------------------------
# A path is a list of steps, {k NAME} into a table or {i INDEX} into an array.
# The origin of a table is implicit, header, dotted or inline, and a frozen
# node was written whole as a value and takes no further keys.

proc ::munvik::toml::reset {} {
    foreach store {kind origin frozen keys count scalar} {
        variable $store
        array unset $store
    }
}

proc ::munvik::toml::child {path key} {
    return [list {*}$path [list k $key]]
}

proc ::munvik::toml::element {path index} {
    return [list {*}$path [list i $index]]
}

proc ::munvik::toml::make {path what {how {}}} {
    namespace upvar ::munvik::toml kind kind origin origin frozen frozen \
        keys keys count count
    set kind($path)   $what
    set origin($path) $how
    set frozen($path) 0
    set keys($path)   {}
    set count($path)  0
    if {[llength $path] == 0} {
        return
    }
    set parent [lrange $path 0 end-1]
    lassign [lindex $path end] step key
    if {$step eq "k"} {
        lappend keys($parent) $key
    } else {
        incr count($parent)
    }
}

proc ::munvik::toml::plain {path} {
    namespace upvar ::munvik::toml kind kind keys keys count count \
        scalar scalar
    switch -- $kind($path) {
        table {
            set result [dict create]
            foreach key $keys($path) {
                dict set result $key [plain [child $path $key]]
            }
            return $result
        }
        array - tables {
            set result {}
            for {set index 0} {$index < $count($path)} {incr index} {
                lappend result [plain [element $path $index]]
            }
            return $result
        }
        scalar {
            return $scalar($path)
        }
    }
}

proc ::munvik::toml::display {path} {
    set names {}
    foreach step $path {
        lassign $step what key
        if {$what eq "k"} {
            lappend names [quoted $key]
        }
    }
    return [join $names .]
}

proc ::munvik::toml::quoted {key} {
    if {[regexp {^[A-Za-z0-9_-]+$} $key]} {
        return $key
    }
    return "\"[string map {\\ \\\\ \" \\\"} $key]\""
}

proc ::munvik::toml::described {path} {
    namespace upvar ::munvik::toml kind kind origin origin
    switch -- $kind($path) {
        tables  { return "an array of tables" }
        array   { return "an array" }
        scalar  { return "a value" }
    }
    if {$origin($path) eq "inline"} {
        return "an inline table"
    }
    return "a table"
}

# ------------------------------------------------------------------------------
#  Errors and layout
# ------------------------------------------------------------------------------

proc ::munvik::toml::fail {message {at {}}} {
    namespace upvar ::munvik::toml text text name name pos pos
    if {$at eq ""} {
        set at $pos
    }
    set line [expr {[regexp -all \n [string range $text 0 $at-1]] + 1}]
    return -code error -errorcode {MUNVIK TOML} "$name line $line: $message"
}

# What stands at the read position, for messages
proc ::munvik::toml::shown {} {
    namespace upvar ::munvik::toml text text pos pos
    if {$pos >= [string length $text]} {
        return "the end of the file"
    }
    regexp -start $pos {\A[^\n]*} $text rest
    if {$rest eq ""} {
        return "the end of the line"
    }
    if {[string length $rest] > 24} {
        set rest [string range $rest 0 20]...
    }
    return '$rest'
}

proc ::munvik::toml::skip_space {} {
    namespace upvar ::munvik::toml text text pos pos
    regexp -start $pos -indices {\A[ \t]*} $text match
    set pos [expr {[lindex $match 1] + 1}]
}

proc ::munvik::toml::skip_comment {} {
    namespace upvar ::munvik::toml text text pos pos
    if {[string index $text $pos] ne "#"} {
        return
    }
    set end [string first \n $text $pos]
    set pos [expr {$end < 0 ? [string length $text] : $end}]
}

# Spaces, comments and line ends
proc ::munvik::toml::skip_blank {} {
    namespace upvar ::munvik::toml text text pos pos
    while {1} {
        skip_space
        skip_comment
        if {[string index $text $pos] ne "\n"} {
            return
        }
        incr pos
    }
}

proc ::munvik::toml::end_of_line {} {
    namespace upvar ::munvik::toml text text pos pos
    skip_space
    skip_comment
    if {$pos >= [string length $text]} {
        return
    }
    if {[string index $text $pos] ne "\n"} {
        fail "expected the end of the line, found [shown]"
    }
    incr pos
}

# ------------------------------------------------------------------------------
#  Keys and headers
# ------------------------------------------------------------------------------

proc ::munvik::toml::key {} {
    namespace upvar ::munvik::toml text text pos pos
    set names [list [simple_key]]
    while {1} {
        set mark $pos
        skip_space
        if {[string index $text $pos] ne "."} {
            set pos $mark
            return $names
        }
        incr pos
        skip_space
        lappend names [simple_key]
    }
}

proc ::munvik::toml::simple_key {} {
    namespace upvar ::munvik::toml text text pos pos
    switch -- [string index $text $pos] {
        "\"" { return [basic_string] }
        "'"  { return [literal_string] }
    }
    if {![regexp -start $pos -indices {\A[A-Za-z0-9_-]+} $text match]} {
        fail "expected a key, found [shown]"
    }
    set pos [expr {[lindex $match 1] + 1}]
    return [string range $text {*}$match]
}

# Dotted keys may pass only through tables that dotted keys made
proc ::munvik::toml::place {table names at} {
    namespace upvar ::munvik::toml kind kind origin origin frozen frozen
    set path $table
    foreach key [lrange $names 0 end-1] {
        set path [child $path $key]
        if {![info exists kind($path)]} {
            make $path table dotted
        } elseif {$kind($path) ne "table" || $frozen($path)
                  || $origin($path) ne "dotted"} {
            fail "key [display $path] is already [described $path]" $at
        }
    }
    set path [child $path [lindex $names end]]
    if {[info exists kind($path)]} {
        fail "duplicate key [display $path]" $at
    }
    return $path
}

# Headers reach into the last table of an array of tables
proc ::munvik::toml::walk {names at} {
    namespace upvar ::munvik::toml kind kind frozen frozen count count
    set path {}
    foreach key [lrange $names 0 end-1] {
        set path [child $path $key]
        if {![info exists kind($path)]} {
            make $path table implicit
        } elseif {$kind($path) eq "table" && !$frozen($path)} {
            continue
        } elseif {$kind($path) eq "tables"} {
            set path [element $path [expr {$count($path) - 1}]]
        } else {
            fail "key [display $path] is already [described $path]" $at
        }
    }
    return [child $path [lindex $names end]]
}

proc ::munvik::toml::table_header {} {
    namespace upvar ::munvik::toml text text pos pos kind kind \
        origin origin frozen frozen
    set start $pos
    incr pos
    skip_space
    set names [key]
    skip_space
    if {[string index $text $pos] ne "\]"} {
        fail "expected \] to close the table header, found [shown]"
    }
    incr pos

    set path [walk $names $start]
    if {![info exists kind($path)]} {
        make $path table header
    } elseif {$kind($path) eq "table" && $origin($path) eq "implicit"
              && !$frozen($path)} {
        set origin($path) header
    } elseif {$kind($path) eq "table"} {
        fail "table \[[display $path]\] is defined twice" $start
    } else {
        fail "key [display $path] is already [described $path]" $start
    }
    return $path
}

proc ::munvik::toml::tables_header {} {
    namespace upvar ::munvik::toml text text pos pos kind kind count count
    set start $pos
    incr pos 2
    skip_space
    set names [key]
    skip_space
    if {[string range $text $pos $pos+1] ne "\]\]"} {
        fail "expected \]\] to close the array of tables header, found [shown]"
    }
    incr pos 2

    set path [walk $names $start]
    if {![info exists kind($path)]} {
        make $path tables
    } elseif {$kind($path) ne "tables"} {
        fail "key [display $path] is already [described $path]" $start
    }
    set row [element $path $count($path)]
    make $row table header
    return $row
}

# ------------------------------------------------------------------------------
#  Values
# ------------------------------------------------------------------------------

proc ::munvik::toml::key_value {table} {
    namespace upvar ::munvik::toml text text pos pos
    set start $pos
    set names [key]
    skip_space
    if {[string index $text $pos] ne "="} {
        fail "key [join [lmap key $names {quoted $key}] .] has no = and value"
    }
    incr pos
    skip_space
    if {[string index $text $pos] in {"" "\n" "#"}} {
        fail "key [join [lmap key $names {quoted $key}] .] has no value"
    }
    value [place $table $names $start]
}

proc ::munvik::toml::value {path} {
    namespace upvar ::munvik::toml text text pos pos scalar scalar
    switch -- [string index $text $pos] {
        "\"" {
            make $path scalar
            set scalar($path) [basic_string]
        }
        "'" {
            make $path scalar
            set scalar($path) [literal_string]
        }
        "\[" {
            array_value $path
        }
        "\{" {
            inline_table $path
        }
        default {
            make $path scalar
            set scalar($path) [bare_value]
        }
    }
}

proc ::munvik::toml::array_value {path} {
    namespace upvar ::munvik::toml text text pos pos count count \
        frozen frozen
    set open $pos
    make $path array
    incr pos
    while {1} {
        skip_blank
        if {[string index $text $pos] eq "\]"} {
            incr pos
            break
        }
        if {$pos >= [string length $text]} {
            fail "array is not closed" $open
        }
        value [element $path $count($path)]

        set after $pos
        skip_blank
        set char [string index $text $pos]
        if {$char eq ","} {
            incr pos
            continue
        }
        if {$char eq "\]"} {
            incr pos
            break
        }
        # A missing bracket shows up on a later line, so the opening one is named
        if {$char eq "" || [string first \n [string range $text $after $pos]] >= 0} {
            fail "array is not closed" $open
        }
        fail "expected , or \] after an array item, found [shown]"
    }
    set frozen($path) 1
}

# Inline tables stay on one line and take no trailing comma, as TOML 1.0 has it
proc ::munvik::toml::inline_table {path} {
    namespace upvar ::munvik::toml text text pos pos frozen frozen
    set open $pos
    make $path table inline
    incr pos
    skip_space
    if {[string index $text $pos] eq "\}"} {
        incr pos
        set frozen($path) 1
        return
    }
    while {1} {
        skip_space
        set char [string index $text $pos]
        if {$char in {"" "\n" "#"}} {
            fail "inline table is not closed on its line" $open
        }
        if {$char eq "\}"} {
            fail "inline table has a trailing comma"
        }
        key_value $path

        skip_space
        set char [string index $text $pos]
        if {$char eq ","} {
            incr pos
            continue
        }
        if {$char eq "\}"} {
            incr pos
            break
        }
        if {$char in {"" "\n" "#"}} {
            fail "inline table is not closed on its line" $open
        }
        fail "expected , or \} after an inline table item, found [shown]"
    }
    set frozen($path) 1
}

# ------------------------------------------------------------------------------
#  Strings
# ------------------------------------------------------------------------------
# Multi-line strings are refused outright rather than read as an empty string
# followed by a stray quote.

proc ::munvik::toml::basic_string {} {
    namespace upvar ::munvik::toml text text pos pos
    set start $pos
    if {[string range $text $pos $pos+2] eq {"""}} {
        fail "multi-line strings are not read"
    }
    if {![regexp -start [expr {$pos + 1}] -indices \
              {\A(?:[^"\\\n]|\\[^\n])*"} $text match]} {
        fail "string is not closed on its line"
    }
    set pos  [expr {[lindex $match 1] + 1}]
    set body [string range $text $start+1 $pos-2]
    if {[regexp {[\x00-\x08\x0b-\x1f\x7f]} $body]} {
        fail "string holds a control character" $start
    }

    set result {}
    set index  0
    while {[set slash [string first \\ $body $index]] >= 0} {
        append result [string range $body $index $slash-1]
        set code [string index $body $slash+1]
        set index [expr {$slash + 2}]
        switch -- $code {
            b    { append result \b }
            t    { append result \t }
            n    { append result \n }
            f    { append result \f }
            r    { append result \r }
            "\"" { append result \" }
            "\\" { append result \\ }
            u - U {
                set width [expr {$code eq "u" ? 4 : 8}]
                set digits [string range $body $index [expr {$index + $width - 1}]]
                if {![regexp "^\[0-9A-Fa-f\]{$width}\$" $digits]} {
                    fail "escape \\$code needs $width hex digits" $start
                }
                scan $digits %x point
                if {$point > 0x10FFFF || ($point >= 0xD800 && $point <= 0xDFFF)} {
                    fail "escape \\$code$digits is not a Unicode scalar value" $start
                }
                append result [format %c $point]
                incr index $width
            }
            default {
                fail "unknown escape \\$code in a string" $start
            }
        }
    }
    append result [string range $body $index end]
    return $result
}

proc ::munvik::toml::literal_string {} {
    namespace upvar ::munvik::toml text text pos pos
    set start $pos
    if {[string range $text $pos $pos+2] eq "'''"} {
        fail "multi-line strings are not read"
    }
    if {![regexp -start [expr {$pos + 1}] -indices {\A[^'\n]*'} $text match]} {
        fail "string is not closed on its line"
    }
    set pos  [expr {[lindex $match 1] + 1}]
    set body [string range $text $start+1 $pos-2]
    if {[regexp {[\x00-\x08\x0b-\x1f\x7f]} $body]} {
        fail "string holds a control character" $start
    }
    return $body
}

# ------------------------------------------------------------------------------
#  Numbers and booleans
# ------------------------------------------------------------------------------

proc ::munvik::toml::bare_value {} {
    namespace upvar ::munvik::toml text text pos pos
    set start $pos
    if {![regexp -start $pos -indices {\A[^ \t\n,\]\}#]+} $text match]} {
        fail "expected a value, found [shown]"
    }
    set pos   [expr {[lindex $match 1] + 1}]
    set token [string range $text {*}$match]
    set plain [string map {_ {}} $token]

    set digits {[0-9](?:_?[0-9])*}
    set whole  {(?:0|[1-9](?:_?[0-9])*)}
    if {$token in {true false}} {
        return $token
    }
    if {[regexp "^\[+-\]?$whole\$" $token]
        || [regexp {^0x[0-9A-Fa-f](?:_?[0-9A-Fa-f])*$} $token]
        || [regexp {^0o[0-7](?:_?[0-7])*$} $token]
        || [regexp {^0b[01](?:_?[01])*$} $token]} {
        return [expr {$plain + 0}]
    }
    if {[regexp "^\[+-\]?${whole}(?:\\.$digits)?(?:\[eE\]\[+-\]?$digits)?\$" $token]} {
        set number [expr {double($plain)}]
        if {[string match -nocase *inf* $number]} {
            fail "number $token is out of range" $start
        }
        return $number
    }
    if {[regexp {^[+-]?(?:inf|nan)$} $token]} {
        fail "$token is not read, only finite numbers are" $start
    }
    if {[regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}|^[0-9]{2}:[0-9]{2}} $token]} {
        fail "dates and times are not read, found $token" $start
    }
    if {[regexp {^[+-]?\.?[0-9]} $token]} {
        fail "bad number $token" $start
    }
    fail "$token is not a TOML value" $start
}
