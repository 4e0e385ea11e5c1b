# ==============================================================================
#  mismatch.tcl   Pair mismatch decks, tables and their reader
# ==============================================================================

namespace eval ::munvik::mismatch {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Monte Carlo of the tables. Every deck has the same seed and instance
    # order, so all lengths of both devices draw the same normal values and
    # share one sampling error, which keeps sigma smooth against length.
    variable seed        7411
    variable pairs       400
    variable corner      tt_mm
    variable temperature 27
    variable vds         0.9
    variable gates       {0.0 1.8 0.005}    ;# start, stop, step of |VGS| in V

    # Row densities in A/um, weak to strong inversion
    variable densities   {3e-8 1e-7 3e-7 1e-6 3e-6}

    # A deck sweeps only the grid points within the margin of the gate
    # voltages that the reference table gives for the densities. In the
    # table build of seed 7411 every side's crossing lay within 20 mV of the
    # tt_27 tables.
    variable reference   tt_27
    variable margin      0.05               ;# V

    # The kit draws a shift for every instance, so the two sides of a pair
    # must not correlate. A larger coefficient fails the deck.
    variable correlation 0.3

    variable columns {length id_w gm_id sigma_id sigma_vgs pairs}
}

# ------------------------------------------------------------------------------
#  Names and paths
# ------------------------------------------------------------------------------

proc ::munvik::mismatch::path {device} {
    file join $::munvik::tables::folder $device mismatch.tsv
}

proc ::munvik::mismatch::run_folder {device length} {
    file join $::munvik::tables::folder runs \
        mismatch_${device}_[::munvik::tables::length_name $length]
}

# Run folder and deck text of one length
proc ::munvik::mismatch::run_deck {device length} {
    list [run_folder $device $length] [table_deck $device $length]
}

# Gate values from start, stop and step
proc ::munvik::mismatch::gate_values {gates} {
    ::munvik::tables::steps $gates
}

# Start, stop and step of the part of the gate grid that a table deck
# sweeps. Both ends lie on the grid, so that every point solved is a point
# of the whole sweep.
proc ::munvik::mismatch::gate_range {device length} {
    variable gates
    variable densities
    variable reference
    variable margin
    variable vds
    set values [gate_values $gates]
    set wanted {}
    foreach density $densities {
        lappend wanted [dict get [::munvik::lookup::at_current $device $length \
                                      $reference $density $vds 0] vgs]
    }
    lassign $gates start - step
    set low  [expr {int(floor(([min {*}$wanted] - $margin - $start) / $step + 1e-6))}]
    set high [expr {int(ceil(([max {*}$wanted] + $margin - $start) / $step - 1e-6))}]
    set low  [expr {max($low, 0)}]
    set high [expr {min($high, [llength $values] - 1)}]
    list [lindex $values $low] [lindex $values $high] $step
}

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
# Every side of a pair is FINGERS one-finger instances in parallel behind a
# sense source of its own, and sides 2k and 2k+1 form pair k. Each instance
# is a line of its own, because the kit draws one threshold shift for each
# instance and a multiplier would share it. The seed is named in the title,
# so that a new seed changes the deck's stamp.

proc ::munvik::mismatch::deck {device length fingers pairs gates seed} {
    variable corner
    variable temperature
    variable vds
    set sign [::munvik::fingers::sign $device mismatch]
    set parameters [::munvik::fingers::parameters]
    set lines [::munvik::fingers::opening \
        "* $device mismatch, L $length um, $pairs pairs of $fingers fingers a\
         side, $corner, $temperature C, seed $seed" $corner $temperature]

    set sides [expr {2 * $pairs}]
    set sensed {}
    for {set side 0} {$side < $sides} {incr side} {
        lappend lines "Vsense$side d d$side 0"
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend lines "Xm${side}f$finger d$side g 0 0 sky130_fd_pr__$device\
                           $parameters l=$length"
        }
        lappend sensed "i(vsense$side)"
    }

    lassign $gates start stop step
    lappend lines "" "Vd d 0 [expr {$sign * $vds}]" "Vg g 0 0" "" \
        {*}[::munvik::fingers::control] \
        "dc vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]" \
        "wrdata sweep.txt [join $sensed]" .endc .end
    return "[join $lines \n]\n"
}

proc ::munvik::mismatch::table_deck {device length} {
    variable pairs
    variable seed
    deck $device $length 1 $pairs [gate_range $device $length] $seed
}

# ------------------------------------------------------------------------------
#  Sweep statistics
# ------------------------------------------------------------------------------

# The current of every side along the gate sweep, as magnitudes
proc ::munvik::mismatch::read_sweep {path sign gates sides} {
    set lines [::munvik::fingers::read_lines $path "sweep file"]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != [llength $gates]} {
        error "sweep file $path holds [llength $rows] rows, not [llength $gates]"
    }
    set count [expr {$sides + 1}]
    foreach line $rows gate $gates number [lsearch -all $rows *] {
        set row [expr {$number + 1}]
        if {[llength $line] != $count} {
            error "sweep file $path row $row holds [llength $line] values,\
                   not $count"
        }
        foreach value $line {
            if {![::munvik::lookup::is_number $value]} {
                error "sweep file $path row $row holds '$value', not a number"
            }
        }
        if {abs($sign * [lindex $line 0] - $gate) > 1e-6} {
            error "sweep file $path row $row lies at [lindex $line 0] V, not at\
                   the gate sweep's $gate V"
        }
    }
    set currents {}
    for {set side 1} {$side <= $sides} {incr side} {
        lappend currents [lmap line $rows {expr {abs([lindex $line $side])}}]
    }
    return $currents
}

# Gate value where a swept current reaches the target, with the log of the
# current linear in VGS. The crossing is sought from the top of the sweep
# down, so leakage at the bottom cannot give a false one.
proc ::munvik::mismatch::crossing {gates currents target} {
    set last [expr {[llength $currents] - 1}]
    if {$target > [lindex $currents $last]} {
        error "[format %.4g $target] A lies above [format %.4g [lindex $currents\
               $last]] A at the top of the sweep, |VGS| [lindex $gates $last] V"
    }
    for {set index $last} {$index > 0} {incr index -1} {
        set upper [lindex $currents $index]
        if {$upper == $target} {
            return [lindex $gates $index]
        }
        set lower [lindex $currents $index-1]
        if {$lower < $target} {
            if {$lower <= 0} {
                error "the current at |VGS| [lindex $gates $index-1] V is\
                       $lower A, so its log cannot be taken"
            }
            set fraction [expr {log($target / $lower) / log($upper / $lower)}]
            set low_gate [lindex $gates $index-1]
            return [expr {$low_gate + $fraction * ([lindex $gates $index] - $low_gate)}]
        }
    }
    if {[lindex $currents 0] == $target} {
        return [lindex $gates 0]
    }
    error "[format %.4g $target] A lies below [format %.4g [lindex $currents 0]] A\
           at the bottom of the sweep, |VGS| [lindex $gates 0] V"
}

# Current of a swept curve at one gate value, log-linear between points
proc ::munvik::mismatch::current_at {gates currents gate} {
    if {$gate < [lindex $gates 0] || $gate > [lindex $gates end]} {
        error "|VGS| [format %.5g $gate] V lies outside the sweep,\
               [lindex $gates 0] to [lindex $gates end] V"
    }
    set index [lsearch -sorted -real -bisect $gates $gate]
    set index [expr {min($index, [llength $gates] - 2)}]
    set low_gate [lindex $gates $index]
    set fraction [expr {($gate - $low_gate) / ([lindex $gates $index+1] - $low_gate)}]
    set lower [lindex $currents $index]
    set upper [lindex $currents $index+1]
    if {$lower <= 0 || $upper <= 0} {
        error "the current near |VGS| $gate V is not positive, so its log\
               cannot be taken"
    }
    expr {exp(log($lower) + $fraction * (log($upper) - log($lower)))}
}

# gm/ID of a swept curve at one gate value, from central differences of the
# log of the current at the sweep points. The two points around the gate
# need a point beyond them on either side, since a one-sided difference at
# the end of the sweep would give another value.
proc ::munvik::mismatch::gm_id_at {gates currents gate} {
    set last [expr {[llength $gates] - 1}]
    set index [lsearch -sorted -real -bisect $gates $gate]
    if {$index < 1 || $index + 2 > $last} {
        error "gm/ID at |VGS| [format %.5g $gate] V needs two sweep points on\
               either side, and the sweep runs from [lindex $gates 0] to\
               [lindex $gates end] V"
    }
    set logs [lmap current $currents {expr {log($current)}}]
    set slopes {}
    for {set k 0} {$k <= $last} {incr k} {
        set before [expr {max($k - 1, 0)}]
        set after  [expr {min($k + 1, $last)}]
        lappend slopes [expr {([lindex $logs $after] - [lindex $logs $before])
                              / ([lindex $gates $after] - [lindex $gates $before])}]
    }
    set low_gate [lindex $gates $index]
    set fraction [expr {($gate - $low_gate) / ([lindex $gates $index+1] - $low_gate)}]
    set lower [lindex $slopes $index]
    expr {$lower + $fraction * ([lindex $slopes $index+1] - $lower)}
}

proc ::munvik::mismatch::sample_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

proc ::munvik::mismatch::correlation_of {first second} {
    set count [llength $first]
    set first_mean  [expr {[tcl::mathop::+ {*}$first] / double($count)}]
    set second_mean [expr {[tcl::mathop::+ {*}$second] / double($count)}]
    set product 0.0
    set first_sum 0.0
    set second_sum 0.0
    foreach a $first b $second {
        set product    [expr {$product + ($a - $first_mean) * ($b - $second_mean)}]
        set first_sum  [expr {$first_sum + ($a - $first_mean) ** 2}]
        set second_sum [expr {$second_sum + ($b - $second_mean) ** 2}]
    }
    if {$first_sum == 0 || $second_sum == 0} {
        return 0.0
    }
    expr {$product / sqrt($first_sum * $second_sum)}
}

# One row dict for each density. CURRENTS holds the swept current of every
# side, pairs in order, and WIDTH is the width of one side in um. The mean
# device is the mean current of all sides.
proc ::munvik::mismatch::statistics {gates currents width densities} {
    set sides [llength $currents]
    if {$sides < 4 || $sides % 2} {
        error "$sides sides do not form two pairs or more"
    }
    set mean {}
    foreach k [lsearch -all $gates *] {
        set sum 0.0
        foreach curve $currents {
            set sum [expr {$sum + [lindex $curve $k]}]
        }
        lappend mean [expr {$sum / $sides}]
    }

    set rows {}
    foreach density $densities {
        set target [expr {$density * $width}]
        if {[catch {crossing $gates $mean $target} mean_gate]} {
            error "the mean device at ID/W $density A/um: $mean_gate"
        }
        if {[catch {gm_id_at $gates $mean $mean_gate} gm_id]} {
            error "the mean device at ID/W $density A/um: $gm_id"
        }

        set at_current {}
        set at_gate {}
        foreach curve $currents side [lsearch -all $currents *] {
            if {[catch {crossing $gates $curve $target} gate]} {
                error "side $side at ID/W $density A/um: $gate"
            }
            lappend at_current $gate
            lappend at_gate [current_at $gates $curve $mean_gate]
        }

        set gate_steps {}
        set current_steps {}
        set first_gates {}
        set second_gates {}
        foreach {first second} $at_current {first_current second_current} $at_gate {
            lappend gate_steps [expr {$first - $second}]
            lappend current_steps [expr {($first_current - $second_current)
                                         / (($first_current + $second_current) / 2)}]
            lappend first_gates $first
            lappend second_gates $second
        }
        lappend rows [dict create id_w $density gm_id $gm_id \
            sigma_id [sample_sigma $current_steps] \
            sigma_vgs [sample_sigma $gate_steps] pairs [expr {$sides / 2}] \
            correlation [correlation_of $first_gates $second_gates] \
            gate $mean_gate]
    }
    return $rows
}

# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

proc ::munvik::mismatch::header {device} {
    variable columns
    variable corner
    variable temperature
    variable seed
    ::munvik::fingers::header $columns $device \
        [list corner $corner temperature $temperature seed $seed]
}

proc ::munvik::mismatch::row_line {length row} {
    format "%s\t%.6g\t%.6g\t%.6g\t%.6g\t%d" $length [dict get $row id_w] \
        [dict get $row gm_id] [dict get $row sigma_id] [dict get $row sigma_vgs] \
        [dict get $row pairs]
}

# Rows of one deck's sweep over GATES. Sides that drew no mismatch or that
# correlate fail the deck.
proc ::munvik::mismatch::table_rows {device length folder gates} {
    variable pairs
    variable densities
    variable correlation
    set values [gate_values $gates]
    set currents [read_sweep [file join $folder sweep.txt] \
                      [::munvik::fingers::sign $device mismatch] \
                      $values [expr {2 * $pairs}]]
    set width [dict get $::munvik::tables::finger w]
    if {[catch {statistics $values $currents $width $densities} rows]} {
        error "$device L=$length, $rows"
    }
    foreach row $rows {
        set where "$device L=$length at ID/W [dict get $row id_w] A/um"
        foreach name {sigma_id sigma_vgs} {
            if {!([dict get $row $name] > 0)} {
                error "$where: $name is [dict get $row $name], so the\
                       instances drew no mismatch"
            }
        }
        if {abs([dict get $row correlation]) > $correlation} {
            error "$where: the two sides of the pairs correlate with a\
                   coefficient of [format %.3f [dict get $row correlation]],\
                   above $correlation"
        }
    }
    return $rows
}

# Writes the rows of one finished deck into its run folder and stamps it.
# The device's table is written once every length has its rows.
proc ::munvik::mismatch::finish {device length folder} {
    set gates [gate_range $device $length]
    set lines [lmap row [table_rows $device $length $folder $gates] {
        row_line $length $row
    }]
    ::munvik::fingers::store $folder $lines sweep.txt \
        [table_deck $device $length]
    assemble $device
}

proc ::munvik::mismatch::assemble {device} {
    ::munvik::fingers::assemble [path $device] [header $device] \
        $::munvik::tables::lengths [list ::munvik::mismatch::run_deck $device]
}

# ------------------------------------------------------------------------------
#  Runs of the table build
# ------------------------------------------------------------------------------

# Complete once the table holds a row for every density at the length
proc ::munvik::mismatch::complete {device length} {
    variable densities
    ::munvik::fingers::complete {*}[run_deck $device $length] [path $device] \
        $length [llength $densities]
}

# The decks take their gate range from the reference tables, so they are
# formed once those are complete.
proc ::munvik::mismatch::runs {} {
    variable seed
    set runs {}
    set skipped 0
    foreach device $::munvik::tables::devices {
        foreach length $::munvik::tables::lengths {
            if {[complete $device $length]} {
                incr skipped
                continue
            }
            lappend runs [dict create name [list mismatch $device $length] \
                folder [run_folder $device $length] \
                text [table_deck $device $length] files {sweep.txt} seed $seed]
        }
        ::munvik::lookup::forget
    }
    dict create runs $runs skipped $skipped
}

# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

proc ::munvik::mismatch::read_table {path device} {
    variable columns
    set grid [::munvik::fingers::read_rows $path "mismatch table" $columns \
                  $device ::munvik::mismatch::row_values]
    foreach length $::munvik::tables::lengths {
        if {![dict exists $grid $length]} {
            error "$path holds no row for the grid length $length um"
        }
    }
    dict create path $path rows $grid
}

proc ::munvik::mismatch::row_values {where fields} {
    variable columns
    foreach column $columns field $fields {
        if {![::munvik::lookup::is_number $field]} {
            error "$where gives $column '$field', which is not a number"
        }
    }
    lassign $fields length id_w gm_id sigma_id sigma_vgs pairs
    foreach column {id_w gm_id sigma_id sigma_vgs} {
        if {!([set $column] > 0)} {
            error "$where gives $column [set $column], which is not above\
                   zero"
        }
    }
    if {![regexp {^[1-9][0-9]*$} $pairs] || $pairs < 2} {
        error "$where gives pairs $pairs, which is not a whole number of\
               2 or more"
    }
    list {} $length [list $id_w $gm_id $sigma_id $sigma_vgs]
}

proc ::munvik::mismatch::table {device} {
    ::munvik::fingers::table mismatch $device [path $device] \
        ::munvik::mismatch::read_table
}

proc ::munvik::mismatch::forget {} {
    ::munvik::fingers::forget mismatch
}

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------

# Pair sigmas for one finger a side, linear in log(ID/W) between the two
# nearest densities of the length
proc ::munvik::mismatch::sigma {device length id_w} {
    set table [table $device]
    set path [dict get $table path]
    set key [::munvik::fingers::grid_key $path $length]
    lassign [::munvik::fingers::interpolate $path [dict get $table rows $key] \
                 $id_w "length $key um" linear] gm_id sigma_id sigma_vgs
    dict create gm_id $gm_id sigma_id $sigma_id sigma_vgs $sigma_vgs
}

# Pair sigmas for FINGERS fingers a side, each drawing its own shift
proc ::munvik::mismatch::pair_sigma {device length id_w fingers} {
    ::munvik::fingers::check_count $fingers
    set result [sigma $device $length $id_w]
    set root [expr {sqrt($fingers)}]
    foreach name {sigma_id sigma_vgs} {
        dict set result $name [expr {[dict get $result $name] / $root}]
    }
    return $result
}
