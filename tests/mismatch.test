# ==============================================================================
#  mismatch.test   Pair mismatch decks, tables and their reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set cases [file join $root tests cases mismatch]
set work  [file join $root build tests mismatch]
set built $::munvik::tables::folder
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc use {folder} {
    set ::munvik::tables::folder $folder
    ::munvik::mismatch::forget
}

proc use_case {name} {
    use [file join $::cases $name]
}

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

proc rounded {result} {
    dict map {key value} $result {format %.6g $value}
}

# A figure within its tolerance reads "ok"; otherwise the figure is returned
# so that a failure shows what the run gave.
proc within {name value expected tolerance} {
    set apart [expr {abs($value - $expected) / abs($expected)}]
    if {$apart <= $tolerance} {
        return ok
    }
    format "%s %.6g is %.1f %% from %.6g" $name $value [expr {100 * $apart}] \
        $expected
}

proc garbled {name} {
    ::munvik::mismatch::read_table [file join $::cases garbled $name.tsv] pfet_01v8
}

proc garbled_path {name} {
    file join $::cases garbled $name.tsv
}

# Lines of a built table at one length, as text
proc built_lines {device length} {
    set lines [split [string trim [read_text [file join $::built $device \
                                                  mismatch.tsv]]] \n]
    lmap line [lrange $lines 2 end] {
        if {[lindex [split $line \t] 0] != $length} continue
        set line
    }
}

# Swept currents of exponential curves, one a side, with the given threshold
# shifts and a slope of SLOPE volts for a factor of e
proc exponential_curves {gates shifts slope} {
    lmap shift $shifts {
        lmap gate $gates {expr {1e-9 * exp(($gate - $shift) / $slope)}}
    }
}

# A sweep file of a gate sweep, given by start, stop and step, and one curve
# a side
proc write_sweep {folder sweep curves} {
    file mkdir $folder
    set gates [::munvik::mismatch::gate_values $sweep]
    set lines [list "v-sweep [lrepeat [llength $curves] i]"]
    foreach gate $gates index [lsearch -all $gates *] {
        set line [list [expr {-$gate}]]
        foreach curve $curves {
            lappend line [expr {-[lindex $curve $index]}]
        }
        lappend lines [join $line]
    }
    set channel [open [file join $folder sweep.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

proc save_settings {} {
    set ::saved_settings [list $::munvik::mismatch::pairs $::munvik::mismatch::seed]
}

proc restore_settings {} {
    lassign $::saved_settings ::munvik::mismatch::pairs ::munvik::mismatch::seed
    use $::built
}

# A tables folder that holds the built tt_27 tables of every device and no
# mismatch table, so that decks can be formed and none is complete
proc reference_only {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    foreach device $::munvik::tables::devices {
        file mkdir [file join $folder $device]
        file link -symbolic [file join $folder $device tt_27] \
            [file join $::built $device tt_27]
    }
    return $folder
}

# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

test mismatch-file-missing {a missing table names its file and make tables} -setup {
    use [file join $work empty]
} -body {
    failure_of {::munvik::mismatch::sigma pfet_01v8 0.15 1e-6}
} -cleanup {
    use $built
} -result "no mismatch table [file join $work empty pfet_01v8 mismatch.tsv];\
    build it with make tables"

test mismatch-missing-column {a table without a column fails} -body {
    failure_of {garbled missing_column}
} -result "[garbled_path missing_column] line 1 lacks the column sigma_id"

test mismatch-extra-column {a table with a column too many fails} -body {
    failure_of {garbled extra_column}
} -result "[garbled_path extra_column] line 1 holds the extra column 'sigma_offset'"

test mismatch-short-row {a row with a field missing fails} -body {
    failure_of {garbled short_row}
} -result "[garbled_path short_row] line 7 holds 5 fields where 6 are expected"

test mismatch-repeated-density {a density equal to the row before it fails}\
        -body {
    set lines [split [string trimright [read_text [file join $cases small \
                   pfet_01v8 mismatch.tsv]] \n] \n]
    set path [file join $work repeated_density.tsv]
    set channel [open $path w]
    puts $channel [join [linsert $lines 3 [lindex $lines 2]] \n]
    close $channel
    failure_of {::munvik::mismatch::read_table $path pfet_01v8}
} -result "[file join $work repeated_density.tsv] line 4 gives id_w 1e-7,\
    which is not above the id_w of the row before it at length 0.15"

test mismatch-non-number {a field that is not a number fails} -body {
    failure_of {garbled non_number}
} -result "[garbled_path non_number] line 8 gives sigma_vgs 'n/a', which is\
    not a number"

test mismatch-negative-sigma {a negative sigma fails} -body {
    failure_of {garbled negative_sigma}
} -result "[garbled_path negative_sigma] line 10 gives sigma_vgs -0.0065, which\
    is not above zero"

test mismatch-zero-sigma {a zero sigma fails} -body {
    failure_of {garbled zero_sigma}
} -result "[garbled_path zero_sigma] line 11 gives sigma_id 0, which is not\
    above zero"

test mismatch-missing-length {a table without rows for a grid length fails} -body {
    failure_of {garbled missing_length}
} -result "[garbled_path missing_length] holds no row for the grid length 0.35 um"

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------
# The small table at 0.15 um holds sigma_vgs 10 mV at 0.1 uA/um and 8 mV at
# 1 uA/um, and at 0.5 um 5 mV at 1 uA/um and 6 mV at 10 uA/um. ID/W = 0.2 and
# 2 uA/um lie log10(2) = 0.30103 of the way along their decades:
#   0.15 um, 0.2 uA/um   gm_id      22 - 0.30103 * 6     = 20.19382
#                        sigma_id   0.20 - 0.30103 * 0.08  = 0.1759176
#                        sigma_vgs  0.010 - 0.30103 * 0.002 = 0.00939794
#   0.5 um, 2 uA/um      gm_id      18 - 0.30103 * 9     = 15.29073
#                        sigma_id   0.09 - 0.30103 * 0.04  = 0.0779588
#                        sigma_vgs  0.005 + 0.30103 * 0.001 = 0.00530103

test mismatch-grid-row {a stored density gives its row} -setup {
    use_case small
} -body {
    ::munvik::mismatch::sigma pfet_01v8 0.15 1e-6
} -cleanup {
    use $built
} -result {gm_id 16 sigma_id 0.12 sigma_vgs 0.008}

test mismatch-between-falling {between a higher and a lower sigma the log\
        interpolation} -setup {
    use_case small
} -body {
    rounded [::munvik::mismatch::sigma pfet_01v8 0.15 2e-7]
} -cleanup {
    use $built
} -result {gm_id 20.1938 sigma_id 0.175918 sigma_vgs 0.00939794}

test mismatch-between-rising {between a lower and a higher sigma the log\
        interpolation} -setup {
    use_case small
} -body {
    rounded [::munvik::mismatch::sigma pfet_01v8 0.5 2e-6]
} -cleanup {
    use $built
} -result {gm_id 15.2907 sigma_id 0.0779588 sigma_vgs 0.00530103}

test mismatch-length-number {a length is compared as a number} -setup {
    use_case small
} -body {
    list [::munvik::mismatch::sigma pfet_01v8 1 1e-6] \
        [::munvik::mismatch::sigma pfet_01v8 1.0 1e-6] \
        [::munvik::mismatch::sigma pfet_01v8 2.00 1e-6]
} -cleanup {
    use $built
} -result {{gm_id 18 sigma_id 0.055 sigma_vgs 0.0029}\
    {gm_id 18 sigma_id 0.055 sigma_vgs 0.0029}\
    {gm_id 18 sigma_id 0.036 sigma_vgs 0.0019}}

test mismatch-density-range {a density just past either end of the rows fails} -setup {
    use_case small
} -body {
    list [::munvik::mismatch::sigma pfet_01v8 0.15 1e-7] \
        [failure_of {::munvik::mismatch::sigma pfet_01v8 0.15 9.9e-8}] \
        [::munvik::mismatch::sigma pfet_01v8 0.15 1e-5] \
        [failure_of {::munvik::mismatch::sigma pfet_01v8 0.15 1.01e-5}]
} -cleanup {
    use $built
} -result [list {gm_id 22 sigma_id 0.20 sigma_vgs 0.010} \
    "[file join $cases small pfet_01v8 mismatch.tsv]: id_w 9.9e-8 A/um is\
     outside the rows of length 0.15 um, 1e-7 to 1e-5 A/um" \
    {gm_id 8 sigma_id 0.05 sigma_vgs 0.007} \
    "[file join $cases small pfet_01v8 mismatch.tsv]: id_w 1.01e-5 A/um is\
     outside the rows of length 0.15 um, 1e-7 to 1e-5 A/um"]

test mismatch-length-range {a length off the grid fails, past either end or\
        between} -setup {
    use_case small
} -body {
    lmap length {0.149 2.01 0.3 short} {
        failure_of {::munvik::mismatch::sigma pfet_01v8 $length 1e-6}
    }
} -cleanup {
    use $built
} -result [list \
    "[file join $cases small pfet_01v8 mismatch.tsv] has no rows for length\
     0.149 um; lengths are the grid's 0.15 to 2.0 um (0.15, 0.18, 0.25, 0.35,\
     0.5, 0.75, 1.0, 1.5, 2.0)" \
    "[file join $cases small pfet_01v8 mismatch.tsv] has no rows for length\
     2.01 um; lengths are the grid's 0.15 to 2.0 um (0.15, 0.18, 0.25, 0.35,\
     0.5, 0.75, 1.0, 1.5, 2.0)" \
    "[file join $cases small pfet_01v8 mismatch.tsv] has no rows for length\
     0.3 um; lengths are the grid's 0.15 to 2.0 um (0.15, 0.18, 0.25, 0.35,\
     0.5, 0.75, 1.0, 1.5, 2.0)" \
    "[file join $cases small pfet_01v8 mismatch.tsv]: length 'short' is not a\
     number"]

test mismatch-unknown-device {a device without a table fails} -setup {
    use_case small
} -body {
    failure_of {::munvik::mismatch::sigma nokit 0.15 1e-6}
} -cleanup {
    use $built
} -result "no mismatch table for device 'nokit'\
    ([file join $cases small nokit mismatch.tsv]); devices are nfet_01v8,\
    pfet_01v8"

test mismatch-pair-fingers {fingers a side divide each sigma by their root} -setup {
    use_case small
} -body {
    list [rounded [::munvik::mismatch::pair_sigma pfet_01v8 0.15 1e-6 4]] \
        [rounded [::munvik::mismatch::pair_sigma pfet_01v8 0.15 1e-6 1]] \
        [rounded [::munvik::mismatch::pair_sigma pfet_01v8 0.5 2e-6 16]]
} -cleanup {
    use $built
} -result {{gm_id 16 sigma_id 0.06 sigma_vgs 0.004}\
    {gm_id 16 sigma_id 0.12 sigma_vgs 0.008}\
    {gm_id 15.2907 sigma_id 0.0194897 sigma_vgs 0.00132526}}

test mismatch-pair-fingers-garbled {fingers that are not a positive whole\
        number fail} -setup {
    use_case small
} -body {
    lmap fingers {0 -4 2.5 four {}} {
        failure_of {::munvik::mismatch::pair_sigma pfet_01v8 0.15 1e-6 $fingers}
    }
} -cleanup {
    use $built
} -result [list \
    "fingers '0' is not a positive whole number" \
    "fingers '-4' is not a positive whole number" \
    "fingers '2.5' is not a positive whole number" \
    "fingers 'four' is not a positive whole number" \
    "fingers '' is not a positive whole number"]

test mismatch-cache {a loaded table is not read again until forgotten} -setup {
    set folder [file join $work cached]
    file mkdir [file join $folder pfet_01v8]
    file copy -force [file join $cases small pfet_01v8 mismatch.tsv] \
        [file join $folder pfet_01v8 mismatch.tsv]
    use $folder
} -body {
    set first [::munvik::mismatch::sigma pfet_01v8 0.15 1e-6]
    file copy -force [garbled_path zero_sigma] \
        [file join $folder pfet_01v8 mismatch.tsv]
    set second [::munvik::mismatch::sigma pfet_01v8 0.15 1e-6]
    ::munvik::mismatch::forget
    list [expr {$first eq $second}] [failure_of {
        ::munvik::mismatch::sigma pfet_01v8 0.15 1e-6
    }]
} -cleanup {
    use $built
} -result [list 1 "[file join $work cached pfet_01v8 mismatch.tsv] line 11\
    gives sigma_id 0, which is not above zero"]

# ------------------------------------------------------------------------------
#  Pair statistics
# ------------------------------------------------------------------------------
# Exponential curves of 40 mV a factor of e stand for weak inversion, where
# the log of the current is linear in VGS, so the interpolation is exact.
# The four pairs have threshold shifts of +5/-5, 0/+20, +10/+10 and -4/+2 mV.
#   gate steps     10, -20, 0, -6 mV, mean -4 mV
#   deviations     14, -16, 4, -2 mV, squares 196 + 256 + 16 + 4 = 472 uV^2
#   sigma_vgs      sqrt(472 / 3) = 12.5433 mV
# At equal VGS the current step over the mean current is -2 tanh(dV / 80 mV),
# which the test evaluates for sigma_id. gm/ID of the mean curve is 25 1/V.

test mismatch-statistics-hand {pair sigmas of exponential curves equal the\
        hand values} -body {
    set gates [::munvik::mismatch::gate_values {0.0 1.0 0.01}]
    set shifts {0.005 -0.005 0 0.02 0.01 0.01 -0.004 0.002}
    set curves [exponential_curves $gates $shifts 0.04]
    set rows [::munvik::mismatch::statistics $gates $curves 5 {1e-7 1e-6}]
    set steps {}
    foreach {first second} $shifts {
        lappend steps [expr {-2 * tanh(($first - $second) / 0.08)}]
    }
    set expected_id [::munvik::mismatch::sample_sigma $steps]
    lmap row $rows {
        list [dict get $row id_w] [dict get $row pairs] \
            [near [dict get $row gm_id] 25] \
            [near [dict get $row sigma_vgs] [expr {sqrt(472e-6 / 3)}]] \
            [near [dict get $row sigma_id] $expected_id]
    }
} -result {{1e-7 4 1 1 1} {1e-6 4 1 1 1}}

test mismatch-sample-sigma {the sample sigma divides by one less than the count} -body {
    ::munvik::mismatch::sample_sigma {0.010 -0.020 0 -0.006}
} -match glob -result 0.012543*

test mismatch-density-above {a density above the top of the sweep fails} -body {
    set gates [::munvik::mismatch::gate_values {0.0 0.3 0.01}]
    set curves [exponential_curves $gates {0 0.001 0.002 0.003} 0.04]
    failure_of {::munvik::mismatch::statistics $gates $curves 5 {1e-7 1e-6}}
} -result "the mean device at ID/W 1e-6 A/um: 5e-06 A lies above 1.742e-06 A at\
    the top of the sweep, |VGS| 0.3 V"

test mismatch-density-below {a density below the bottom of the sweep fails} -body {
    set gates [::munvik::mismatch::gate_values {0.3 1.0 0.01}]
    set curves [exponential_curves $gates {0 0.001 0.002 0.003} 0.04]
    failure_of {::munvik::mismatch::statistics $gates $curves 5 {1e-7}}
} -result "the mean device at ID/W 1e-7 A/um: 5e-07 A lies below 1.742e-06 A at\
    the bottom of the sweep, |VGS| 0.3 V"

# Curves of equal shifts cross at 0.04 ln(5 ID/W / 1 nA), so the density of
# a crossing at VGS is 1 nA exp(VGS / 40 mV) / 5 um. The sweep runs from
# 0.40 to 0.60 V, and gm/ID at a crossing needs the points of its interval
# and one more on either side.
proc density_at {gate} {
    expr {1e-9 * exp($gate / 0.04) / 5}
}

test mismatch-gm-id-ends {a mean crossing in the first or last interval of the\
        sweep fails, one interval further in holds} -body {
    set gates [::munvik::mismatch::gate_values {0.40 0.60 0.005}]
    set curves [exponential_curves $gates {0 0 0 0} 0.04]
    lmap gate {0.4025 0.4075 0.5925 0.5975} {
        if {[catch {::munvik::mismatch::statistics $gates $curves 5 \
                        [density_at $gate]} rows]} {
            regsub {ID/W \S+ A/um} $rows {ID/W D A/um}
        } else {
            format %.4f [dict get [lindex $rows 0] gate]
        }
    }
} -result [list \
    "the mean device at ID/W D A/um: gm/ID at |VGS| 0.4025 V needs two sweep\
     points on either side, and the sweep runs from 0.4 to 0.6 V" \
    0.4075 0.5925 \
    "the mean device at ID/W D A/um: gm/ID at |VGS| 0.5975 V needs two sweep\
     points on either side, and the sweep runs from 0.4 to 0.6 V"]

test mismatch-current-at-ends {a current read at either end of the sweep holds,\
        just past either end fails} -body {
    set gates [::munvik::mismatch::gate_values {0.40 0.60 0.005}]
    set curve [lindex [exponential_curves $gates {0} 0.04] 0]
    lmap gate {0.3999 0.40 0.60 0.6001} {
        if {[catch {::munvik::mismatch::current_at $gates $curve $gate} current]} {
            set current
        } else {
            format %.4g $current
        }
    }
} -result [list "|VGS| 0.3999 V lies outside the sweep, 0.4 to 0.6 V" \
    2.203e-05 0.003269 "|VGS| 0.6001 V lies outside the sweep, 0.4 to 0.6 V"]

# Sides of 1 nA exp((VGS - shift) / 40 mV) with shifts of 0.2 V cross
# 3 uA/um, 15 uA, at 0.5846 V. Side 5 has 20 mV more and crosses at 0.6046 V,
# past the sweep's top of 0.6 V, where it carries 1.336e-05 A. With 10 mV
# more it crosses at 0.5946 V, inside the sweep.
test mismatch-crossing-outside {a side's crossing outside the swept range\
        fails and names the device, length and density} -setup {
    save_settings
    set ::munvik::mismatch::pairs 4
} -body {
    set sweep {0.35 0.60 0.005}
    set gates [::munvik::mismatch::gate_values $sweep]
    set folder [file join $work outside]
    set result {}
    foreach extra {0.02 0.01} {
        set shifts [lreplace [lrepeat 8 0.2] 5 5 [expr {0.2 + $extra}]]
        write_sweep $folder $sweep [exponential_curves $gates $shifts 0.04]
        if {[catch {::munvik::mismatch::table_rows pfet_01v8 0.15 $folder \
                        $sweep} rows]} {
            lappend result $rows
        } else {
            lappend result "[llength $rows] rows"
        }
    }
    return $result
} -cleanup {
    restore_settings
} -result [list "pfet_01v8 L=0.15, side 5 at ID/W 3e-6 A/um: 1.5e-05 A lies\
    above 1.336e-05 A at the top of the sweep, |VGS| 0.6 V" "5 rows"]

test mismatch-identical-sides {sides that draw no mismatch fail the deck} -setup {
    save_settings
    set ::munvik::mismatch::pairs 4
} -body {
    set sweep $::munvik::mismatch::gates
    set gates [::munvik::mismatch::gate_values $sweep]
    set folder [file join $work identical]
    write_sweep $folder $sweep [exponential_curves $gates [lrepeat 8 0.3] 0.04]
    failure_of {::munvik::mismatch::table_rows pfet_01v8 0.15 $folder $sweep}
} -cleanup {
    restore_settings
} -result "pfet_01v8 L=0.15 at ID/W 3e-8 A/um: sigma_id is 0.0, so the\
    instances drew no mismatch"

# The second side of each pair copies the first with 1 mV added or taken
# away, so the sides correlate although their steps have a sigma.
test mismatch-correlated-sides {sides that correlate fail the deck} -setup {
    save_settings
    set ::munvik::mismatch::pairs 4
} -body {
    set sweep $::munvik::mismatch::gates
    set gates [::munvik::mismatch::gate_values $sweep]
    set folder [file join $work correlated]
    set shifts {0.30 0.301 0.32 0.319 0.28 0.281 0.31 0.309}
    write_sweep $folder $sweep [exponential_curves $gates $shifts 0.04]
    failure_of {::munvik::mismatch::table_rows pfet_01v8 0.15 $folder $sweep}
} -cleanup {
    restore_settings
} -result "pfet_01v8 L=0.15 at ID/W 3e-8 A/um: the two sides of the pairs\
    correlate with a coefficient of 0.999, above 0.3"

# ------------------------------------------------------------------------------
#  Sweep files
# ------------------------------------------------------------------------------

proc sweep_case {name lines} {
    set path [file join $::work $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test mismatch-sweep-missing {a sweep file not written fails} -body {
    failure_of {
        ::munvik::mismatch::read_sweep [file join $work absent.txt] 1 {0 0.5} 2
    }
} -result "sweep file [file join $work absent.txt] cannot be read"

test mismatch-sweep-short {a sweep file with a row missing fails} -body {
    failure_of {
        ::munvik::mismatch::read_sweep [sweep_case short {header {0 1e-9 2e-9}}] \
            1 {0 0.5} 2
    }
} -result "sweep file [file join $work short.txt] holds 1 rows, not 2"

test mismatch-sweep-garbled {a sweep file with a value missing, a non-number or\
        an offset scale fails} -body {
    set cases {
        values {header {0 1e-9 2e-9} {0.5 1e-6}}
        number {header {0 1e-9 2e-9} {0.5 1e-6 nan}}
        scale  {header {0 1e-9 2e-9} {-0.5 1e-6 2e-6}}
    }
    set messages {}
    foreach {name lines} $cases {
        lappend messages [failure_of {
            ::munvik::mismatch::read_sweep [sweep_case $name $lines] 1 {0 0.5} 2
        }]
    }
    return $messages
} -result [list \
    "sweep file [file join $work values.txt] row 2 holds 2 values, not 3" \
    "sweep file [file join $work number.txt] row 2 holds 'nan', not a number" \
    "sweep file [file join $work scale.txt] row 2 lies at -0.5 V, not at the\
     gate sweep's 0.5 V"]

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

# The tt_27 table gives pfet_01v8 at 0.15 um 0.03 uA/um at 0.4705 V and
# 3 uA/um at 0.7893 V, so the sweep runs from 0.4205 V down to the grid's
# 0.42 V and from 0.8393 V up to 0.84 V.
test mismatch-deck {a table deck holds 400 pairs of separate one-finger\
        instances on tt_mm, swept over the gate range of the densities} -body {
    set text [::munvik::mismatch::table_deck pfet_01v8 0.15]
    set lines [split $text \n]
    set parameters [join [lmap {key value} $::munvik::tables::finger {
        string cat $key = $value
    }]]
    set instances [lsearch -all -inline -regexp $lines {^X}]
    set shapes [lsort -unique [lmap line $instances {
        regsub {^Xm\d+f0 d\d+ } $line {}
    }]]
    list [llength $instances] [llength [lsearch -all -regexp $lines {^Vsense}]] \
        [llength [lsearch -all -regexp $lines {(?i)\m(m|mult)\s*=}]] \
        $shapes [expr {[lsearch -exact $lines \
            ".lib \"[::munvik::tables::library]\" tt_mm"] >= 0}] \
        [lsearch -inline -regexp $lines {^\.temp}] \
        [lsearch -inline -regexp $lines {^Vd }] \
        [lsearch -inline -regexp $lines {^dc }] \
        [::munvik::ngspice::single_thread $text]
} -result [list 800 800 0 [list "g 0 0 sky130_fd_pr__pfet_01v8\
    [join [lmap {key value} $::munvik::tables::finger {string cat $key = $value}]]\
    l=0.15"] 1 {.temp 27} {Vd d 0 -0.9} {dc vg -0.42 -0.84 -0.005} 1]

# Every deck of the build starts and ends on the 5 mV grid, at or past the
# margin around the reference table's gate voltages, and within one step of
# it or at the grid's end.
test mismatch-gate-range {every gate range covers the densities with the\
        margin and lies on the grid} -body {
    set grid [::munvik::mismatch::gate_values $::munvik::mismatch::gates]
    set margin $::munvik::mismatch::margin
    set problems {}
    foreach device $::munvik::tables::devices {
        foreach length $::munvik::tables::lengths {
            lassign [::munvik::mismatch::gate_range $device $length] start stop step
            set wanted [lmap density $::munvik::mismatch::densities {
                dict get [::munvik::lookup::at_current $device $length tt_27 \
                              $density 0.9 0] vgs
            }]
            set low  [expr {[tcl::mathfunc::min {*}$wanted] - $margin}]
            set high [expr {[tcl::mathfunc::max {*}$wanted] + $margin}]
            if {$start ni $grid || $stop ni $grid || $step != 0.005} {
                lappend problems "$device $length: $start $stop $step is off the grid"
            }
            if {$start > $low || ($start < $low - 0.005 && $start != 0.0)} {
                lappend problems "$device $length: start $start for $low"
            }
            if {$stop < $high || ($stop > $high + 0.005 && $stop != 1.8)} {
                lappend problems "$device $length: stop $stop for $high"
            }
        }
    }
    return $problems
} -result {}

test mismatch-runs-seed {every table deck runs with the table's seed} -setup {
    save_settings
    use [reference_only no_tables]
} -body {
    set runs [dict get [::munvik::mismatch::runs] runs]
    list [llength $runs] [lsort -unique [lmap run $runs {dict get $run seed}]] \
        [lsort -unique [lmap run $runs {dict get $run files}]]
} -cleanup {
    restore_settings
} -result [list 18 $::munvik::mismatch::seed sweep.txt]

# ------------------------------------------------------------------------------
#  Table runs on ngspice
# ------------------------------------------------------------------------------
# One table deck, pfet_01v8 at 0.15 um, is run again with the table's seed,
# so that its rows come from today's code and can be held against the built
# table.

proc fresh_rows {} {
    global fresh
    if {[info exists fresh]} {
        return $fresh
    }
    set folder [file join $::work rerun]
    ::munvik::ngspice::run [dict create name rerun folder $folder \
        text [::munvik::mismatch::table_deck pfet_01v8 0.15] files sweep.txt \
        seed $::munvik::mismatch::seed]
    set fresh [::munvik::mismatch::table_rows pfet_01v8 0.15 $folder \
                   [::munvik::mismatch::gate_range pfet_01v8 0.15]]
}

test mismatch-rerun {a deck run again with the table's seed gives the built\
        rows} -body {
    set lines [lmap row [fresh_rows] {::munvik::mismatch::row_line 0.15 $row}]
    set stored [built_lines pfet_01v8 0.15]
    list [llength $lines] [expr {$lines eq $stored}]
} -result {5 1}

# The kit draws one shift for every instance, so the equal-current gate
# voltages of the two sides are uncorrelated. Over 400 pairs a coefficient
# has a sigma of 0.05 by chance, and the run gave -0.110.
test mismatch-uncorrelated {the two sides of the pairs do not correlate} -body {
    lmap row [fresh_rows] {
        set value [dict get $row correlation]
        puts [format "    ID/W %-6s correlation %+.3f" [dict get $row id_w] $value]
        expr {abs($value) < 0.2}
    }
} -result {1 1 1 1 1}

# Hand value of the gate-voltage sigma of a one-finger pfet_01v8 pair at
# W = 5 um and L = 0.15 um, from the combined models of the kit:
#   continuous/models_global.spice   sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03
#   continuous/models_fet.spice      delvto of sky130_fd_pr__pfet_01v8 adds
#       sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH
#       *AGAUSS(0,1.0,1)/sqrt(l*w*mult)
#   sky130.lib.spice, tt_mm          mismatch_factor = 1, MC_MM_SWITCH = 1
#   AGAUSS(0,1.0,1)                  mean 0, sigma 1.0 / 1 = 1
#   one device        5.856e-3 / sqrt(0.15 * 5 * 1) = 5.856e-3 / 0.8660 = 6.762 mV
#   pair difference   sqrt(2) * 6.762 mV = 9.563 mV
# The lowest density, 0.03 uA/um, is used because in weak inversion the
# current depends on VGS - Vth alone, so the equal-current gate step is the
# threshold step. The tolerance of 15% holds the sampling error of 400 pairs
# (3.5%) with room and fails a factor of sqrt(2) or 2 either way. The run
# gave 9.413 mV.
proc kit_text {tail} {
    global env
    read_text [file join $env(PDK_ROOT) sky130A libs.tech combined {*}$tail]
}

test mismatch-kit-coefficient {the pfet pair's gate-voltage sigma agrees with\
        the kit's coefficient} -body {
    set global [kit_text {continuous models_global.spice}]
    if {![regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__pfet_01v8\s*=\s*(\S+)} \
              $global -> coefficient]} {
        error "models_global.spice gives no sw_mm_vth0_sky130_fd_pr__pfet_01v8"
    }
    set form [string first "sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" \
                  [kit_text {continuous models_fet.spice}]]
    set library [kit_text sky130.lib.spice]
    regexp {\n\.lib tt_mm\n(.*?)\n\.endl tt_mm} $library -> section
    set switches [list [regexp -line {^\.param MC_MM_SWITCH=1$} $section] \
                      [regexp -line {^\.param mismatch_factor=1$} $section]]

    set expected [expr {sqrt(2) * $coefficient / sqrt(0.15 * 5 * 1)}]
    set row [lindex [fresh_rows] 0]
    puts [format "    hand %.4f mV  table %.4f mV at ID/W %s A/um" \
              [expr {$expected * 1e3}] [expr {[dict get $row sigma_vgs] * 1e3}] \
              [dict get $row id_w]]
    list $coefficient [expr {$form >= 0}] $switches [dict get $row id_w] \
        [within sigma_vgs [dict get $row sigma_vgs] $expected 0.15]
} -result {5.856e-03 1 {1 1} 3e-8 ok}

# ------------------------------------------------------------------------------
#  Sixteen fingers a side
# ------------------------------------------------------------------------------
# 150 pairs of pfet_01v8 at 0.15 um, each side 16 one-finger instances in
# parallel, on tt_mm at 27 C with a seed of their own. The gate sweep spans
# 0.60 to 0.65 V around the 0.626 V where the tables give 0.3 uA/um. The
# table's sigmas for one finger divided by sqrt(16) must hold within 15%, a
# band that a division by 16 or by sqrt(32) fails. The run took 37 s of one
# core and 4.1 GB of memory, and gave
#   sigma_vgs   Monte Carlo 2.324 mV   table / 4 2.372 mV
#   sigma_id    Monte Carlo 3.557 %    table / 4 3.612 %
set sixteen_seed 2903

test mismatch-sixteen-fingers {sixteen fingers a side scale the table's sigmas\
        by a quarter} -setup {
    use $built
} -body {
    set gates {0.60 0.65 0.005}
    set folder [file join $work sixteen]
    ::munvik::ngspice::run [dict create name sixteen folder $folder \
        text [::munvik::mismatch::deck pfet_01v8 0.15 16 150 $gates $sixteen_seed] \
        files sweep.txt seed $sixteen_seed]
    set values [::munvik::mismatch::gate_values $gates]
    set currents [::munvik::mismatch::read_sweep [file join $folder sweep.txt] \
                      -1 $values 300]
    set width [expr {16 * [dict get $::munvik::tables::finger w]}]
    set row [lindex [::munvik::mismatch::statistics $values $currents $width \
                         3e-7] 0]
    set table [::munvik::mismatch::pair_sigma pfet_01v8 0.15 3e-7 16]
    puts [format "    sigma_vgs  Monte Carlo %.4f mV  table / 4 %.4f mV" \
              [expr {[dict get $row sigma_vgs] * 1e3}] \
              [expr {[dict get $table sigma_vgs] * 1e3}]]
    puts [format "    sigma_id   Monte Carlo %.3f %%  table / 4 %.3f %%" \
              [expr {[dict get $row sigma_id] * 100}] \
              [expr {[dict get $table sigma_id] * 100}]]
    list [dict get $row pairs] \
        [within sigma_vgs [dict get $row sigma_vgs] [dict get $table sigma_vgs] 0.15] \
        [within sigma_id [dict get $row sigma_id] [dict get $table sigma_id] 0.15]
} -result {150 ok ok}

# ------------------------------------------------------------------------------
#  Built tables
# ------------------------------------------------------------------------------

test mismatch-built {the built tables load and the pair sigma falls with\
        length} -setup {
    use $built
} -body {
    set result {}
    foreach device $::munvik::tables::devices {
        set path [::munvik::mismatch::path $device]
        set falls 1
        set previous Inf
        foreach length $::munvik::tables::lengths {
            set sigma [dict get [::munvik::mismatch::sigma $device $length 3e-7] \
                           sigma_vgs]
            if {!($sigma < $previous)} {
                set falls "not below $previous at $length um"
            }
            set previous $sigma
        }
        lappend result [file exists $path] $falls
    }
    return $result
} -result {1 1 1 1}

# Pairs on tt_mm average to the device of the tt tables, so gm/ID of the mean
# device agrees with the tt_27 lookup at the same density. The largest
# difference seen was 1.4%, at pfet_01v8, 0.15 um and 3 uA/um.
test mismatch-gm-id {gm/ID of the mean device agrees with the tt_27 tables} -setup {
    use $built
} -body {
    set apart {}
    foreach device $::munvik::tables::devices {
        foreach length $::munvik::tables::lengths {
            foreach density $::munvik::mismatch::densities {
                set table [dict get [::munvik::mismatch::sigma $device $length \
                                         $density] gm_id]
                set lookup [::munvik::lookup::gm_id_at_current $device $length \
                                tt_27 $density 0.9 0]
                set verdict [within gm_id $table $lookup 0.03]
                if {$verdict ne "ok"} {
                    lappend apart "$device $length $density: $verdict"
                }
            }
        }
    }
    return $apart
} -result {}

test mismatch-header {a built table names its device, corner, seed and ngspice} -setup {
    use $built
} -body {
    set header [::munvik::mismatch::header pfet_01v8]
    set lines [split $header \n]
    set info [string range [lindex $lines 1] 2 end]
    set text [read_text [::munvik::mismatch::path pfet_01v8]]
    list [lindex $lines 0] [dict get $info device] [dict get $info corner] \
        [dict get $info temperature] [dict get $info seed] \
        [expr {[dict get $info ngspice] eq [::munvik::tables::ngspice_version]}] \
        [expr {[string first $header $text] == 0}]
} -result [list "length\tid_w\tgm_id\tsigma_id\tsigma_vgs\tpairs" pfet_01v8 \
    tt_mm 27 $::munvik::mismatch::seed 1 1]

# ------------------------------------------------------------------------------
#  Complete decks
# ------------------------------------------------------------------------------
# A copy of the built pfet table and its run folders, beside links to the
# built tt_27 tables, stands in for the build.

proc copy_build {name} {
    set folder [reference_only $name]
    file mkdir [file join $folder runs]
    file copy [file join $::built pfet_01v8 mismatch.tsv] \
        [file join $folder pfet_01v8]
    foreach run [glob -directory [file join $::built runs] mismatch_pfet_01v8_*] {
        file copy $run [file join $folder runs]
    }
    return $folder
}

test mismatch-complete {a deck is complete with its stamp, its rows and its\
        table rows} -setup {
    save_settings
} -body {
    set folder [copy_build complete]
    use $folder
    set states [list [::munvik::mismatch::complete pfet_01v8 0.15]]

    # table without one row of 0.15 um
    set path [::munvik::mismatch::path pfet_01v8]
    set lines [split [string trim [read_text $path]] \n]
    ::munvik::write_file $path "[join [lreplace $lines 4 4] \n]\n"
    lappend states [::munvik::mismatch::complete pfet_01v8 0.15] \
        [::munvik::mismatch::complete pfet_01v8 0.18]

    # rows of the run folder removed
    file delete [file join [::munvik::mismatch::run_folder pfet_01v8 0.18] rows.tsv]
    lappend states [::munvik::mismatch::complete pfet_01v8 0.18]

    # another seed
    set ::munvik::mismatch::seed [expr {$::munvik::mismatch::seed + 1}]
    lappend states [::munvik::mismatch::complete pfet_01v8 0.25]
} -cleanup {
    restore_settings
} -result {1 0 1 0 0}

test mismatch-assemble {the table is written once every length has its rows} -setup {
    save_settings
} -body {
    set folder [copy_build assemble]
    use $folder
    set path [::munvik::mismatch::path pfet_01v8]
    set before [read_text $path]
    file delete $path
    set assembled [::munvik::mismatch::assemble pfet_01v8]
    set same [expr {[read_text $path] eq $before}]
    file delete $path [file join [::munvik::mismatch::run_folder pfet_01v8 2.0] \
                           tables.cir]
    list $assembled $same [::munvik::mismatch::assemble pfet_01v8] \
        [file exists $path]
} -cleanup {
    restore_settings
} -result {1 1 0 0}

cleanupTests
