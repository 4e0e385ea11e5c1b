# ==============================================================================
#  arrays.tcl   Unit patterns expanded into finger and strip nets
# ==============================================================================
# A unit is two fingers of one device around a shared drain strip, with a
# source strip on each side, so neighbouring units share their source. Each
# row ends in one dummy finger at each side, and the letter D is a unit of
# two dummy fingers.

namespace eval ::munvik::layout {}

proc ::munvik::layout::device_by_name {description name} {
    foreach device [dict get $description devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "[dict get $description name] has no device $name"
}

proc ::munvik::layout::common_source {description} {
    set sources {}
    foreach device [dict get $description devices] {
        if {[dict get $device source] ni $sources} {
            lappend sources [dict get $device source]
        }
    }
    if {[llength $sources] != 1} {
        error "[dict get $description name] devices do not share one source"
    }
    return [lindex $sources 0]
}

# Returns one dict per row: fingers (device name or dummy, for each finger),
# gates (net of each finger's gate) and strips (net of each strip).
proc ::munvik::layout::expand_rows {description} {
    set rows    [dict get $description rows]
    set letters [dict get $description letters]
    set dummies [dict get $description dummies]
    set source  [common_source $description]
    set dummy   [dict get $dummies net]

    set units [llength [lsearch -all [concat {*}$rows] D]]
    if {[dict get $dummies fingers] != 2 * [llength $rows] + 2 * $units} {
        error "[dict get $description name] needs one dummy finger at each\
               end of each row and two for each dummy unit"
    }

    set expanded {}
    foreach pattern $rows {
        set fingers [list dummy]
        set gates   [list $dummy]
        set strips  [list $dummy $source]
        foreach letter $pattern {
            if {$letter eq "D"} {
                lappend fingers dummy dummy
                lappend gates $dummy $dummy
                lappend strips $dummy $source
                continue
            }
            if {![dict exists $letters $letter]} {
                error "[dict get $description name] pattern letter $letter\
                       names no device"
            }
            set device [device_by_name $description [dict get $letters $letter]]
            set name   [dict get $device name]
            lappend fingers $name $name
            lappend gates [dict get $device gate] [dict get $device gate]
            lappend strips [dict get $device drain] $source
        }
        lappend fingers dummy
        lappend gates $dummy
        lappend strips $dummy
        lappend expanded [dict create fingers $fingers gates $gates \
                              strips $strips]
    }
    return $expanded
}
