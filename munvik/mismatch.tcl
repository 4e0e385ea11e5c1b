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

    # The kit draws a shift for every instance, so the two sides of a pair
    # must not correlate. A larger coefficient fails the deck.
    variable correlation 0.3

    variable columns {length id_w gm_id sigma_id sigma_vgs pairs}

    # Tables read so far, by normalised path
    variable cache [dict create]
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

proc ::munvik::mismatch::sign {device} {
    switch -- $device {
        nfet_01v8 { return 1 }
        pfet_01v8 { return -1 }
        default   { error "no mismatch decks for device '$device'" }
    }
}

# Gate values from start, stop and step
proc ::munvik::mismatch::gate_values {gates} {
    ::munvik::tables::steps $gates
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
    set sign [sign $device]
    set parameters [join [lmap {key value} $::munvik::tables::finger {
        string cat $key = $value
    }]]
    set lines [list \
        "* $device mismatch, L $length um, $pairs pairs of $fingers fingers a\
         side, $corner, $temperature C, seed $seed" \
        ".lib \"[::munvik::tables::library]\" $corner" \
        ".temp $temperature" ""]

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
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]" \
        "wrdata sweep.txt [join $sensed]" .endc .end
    return "[join $lines \n]\n"
}

proc ::munvik::mismatch::table_deck {device length} {
    variable pairs
    variable gates
    variable seed
    deck $device $length 1 $pairs $gates $seed
}

# ------------------------------------------------------------------------------
#  Sweep statistics
# ------------------------------------------------------------------------------

# The current of every side along the gate sweep, as magnitudes
proc ::munvik::mismatch::read_sweep {path sign gates sides} {
    if {![file readable $path]} {
        error "sweep file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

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
    set index [lsearch -sorted -real -bisect $gates $gate]
    set index [expr {min(max($index, 0), [llength $gates] - 2)}]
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
# log of the current at the sweep points
proc ::munvik::mismatch::gm_id_at {gates currents gate} {
    set logs [lmap current $currents {expr {log($current)}}]
    set last [expr {[llength $gates] - 1}]
    set slopes {}
    for {set k 0} {$k <= $last} {incr k} {
        set before [expr {max($k - 1, 0)}]
        set after  [expr {min($k + 1, $last)}]
        lappend slopes [expr {([lindex $logs $after] - [lindex $logs $before])
                              / ([lindex $gates $after] - [lindex $gates $before])}]
    }
    set index [lsearch -sorted -real -bisect $gates $gate]
    set index [expr {min(max($index, 0), $last - 1)}]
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
        set gm_id [gm_id_at $gates $mean $mean_gate]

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
    set info [list device $device width [dict get $::munvik::tables::finger w] \
                  corner $corner temperature $temperature seed $seed \
                  ngspice [::munvik::tables::ngspice_version]]
    return "[join $columns \t]\n# $info\n"
}

proc ::munvik::mismatch::row_line {length row} {
    format "%s\t%.6g\t%.6g\t%.6g\t%.6g\t%d" $length [dict get $row id_w] \
        [dict get $row gm_id] [dict get $row sigma_id] [dict get $row sigma_vgs] \
        [dict get $row pairs]
}

# Rows of one deck's sweep. Sides that drew no mismatch or that correlate
# fail the deck.
proc ::munvik::mismatch::table_rows {device length folder} {
    variable pairs
    variable gates
    variable densities
    variable correlation
    set values [gate_values $gates]
    set currents [read_sweep [file join $folder sweep.txt] [sign $device] \
                      $values [expr {2 * $pairs}]]
    set width [dict get $::munvik::tables::finger w]
    set rows [statistics $values $currents $width $densities]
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
    set lines [lmap row [table_rows $device $length $folder] {
        row_line $length $row
    }]
    ::munvik::write_file [file join $folder rows.tsv] "[join $lines \n]\n"
    file delete [file join $folder sweep.txt]
    ::munvik::write_file [file join $folder tables.cir] \
        [table_deck $device $length]
    assemble $device
}

proc ::munvik::mismatch::assemble {device} {
    set text [header $device]
    foreach length $::munvik::tables::lengths {
        set folder [run_folder $device $length]
        if {![stamped $device $length]} {
            return 0
        }
        set channel [open [file join $folder rows.tsv] r]
        append text [read $channel]
        close $channel
    }
    set path [path $device]
    file mkdir [file dirname $path]
    ::munvik::write_file $path $text
    return 1
}

# ------------------------------------------------------------------------------
#  Runs of the table build
# ------------------------------------------------------------------------------
# A deck is complete when its run folder holds its rows and a stamp equal to
# today's deck, and the device's table holds a row for every density at its
# length.

proc ::munvik::mismatch::stamped {device length} {
    set folder [run_folder $device $length]
    set stamp [file join $folder tables.cir]
    if {![file readable $stamp] || ![file readable [file join $folder rows.tsv]]} {
        return 0
    }
    set channel [open $stamp r]
    set stored [read $channel]
    close $channel
    expr {$stored eq [table_deck $device $length]}
}

proc ::munvik::mismatch::complete {device length} {
    variable densities
    if {![stamped $device $length]} {
        return 0
    }
    set path [path $device]
    if {![file readable $path]} {
        return 0
    }
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    set found 0
    foreach line $lines {
        set first [lindex [split $line \t] 0]
        if {[::munvik::lookup::is_number $first] && $first == $length} {
            incr found
        }
    }
    expr {$found == [llength $densities]}
}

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
    }
    dict create runs $runs skipped $skipped
}

# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

proc ::munvik::mismatch::read_table {path device} {
    variable columns
    set lines [::munvik::tables::small_table $path "mismatch table" $columns $device]

    # Rows, by grid length
    set grid [dict create]
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        set where "$path line $line_number"
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$where holds [llength $fields] fields where\
                   [llength $columns] are expected"
        }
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
        set key [::munvik::tables::grid_length $length]
        if {$key eq ""} {
            error "$where gives length $length, which is not a grid length\
                   ([join $::munvik::tables::lengths {, }] um)"
        }
        if {[dict exists $grid $key]
            && $id_w <= [lindex [dict get $grid $key] end 0]} {
            error "$where gives id_w $id_w, which is not above the id_w of the\
                   row before it at length $key"
        }
        dict lappend grid $key [list $id_w $gm_id $sigma_id $sigma_vgs]
    }
    foreach length $::munvik::tables::lengths {
        if {![dict exists $grid $length]} {
            error "$path holds no row for the grid length $length um"
        }
    }
    dict create path $path rows $grid
}

proc ::munvik::mismatch::table {device} {
    variable cache
    if {$device ni $::munvik::tables::devices} {
        error "no mismatch table for device '$device' ([path $device]);\
               devices are [join $::munvik::tables::devices {, }]"
    }
    set path [file normalize [path $device]]
    if {![dict exists $cache $path]} {
        dict set cache $path [read_table $path $device]
    }
    dict get $cache $path
}

proc ::munvik::mismatch::forget {} {
    variable cache
    set cache [dict create]
}

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------

# Pair sigmas for one finger a side, linear in log(ID/W) between the two
# nearest densities of the length
proc ::munvik::mismatch::sigma {device length id_w} {
    set table [table $device]
    set path [dict get $table path]
    set lengths $::munvik::tables::lengths
    if {![::munvik::lookup::is_number $length]} {
        error "$path: length '$length' is not a number"
    }
    set key [::munvik::tables::grid_length $length]
    if {$key eq ""} {
        error "$path has no rows for length $length um; lengths are the grid's\
               [lindex $lengths 0] to [lindex $lengths end] um\
               ([join $lengths {, }])"
    }
    if {![::munvik::lookup::is_number $id_w]} {
        error "$path: id_w '$id_w' is not a number"
    }
    set rows [dict get $table rows $key]
    set lowest  [lindex $rows 0 0]
    set highest [lindex $rows end 0]
    if {$id_w < $lowest || $id_w > $highest} {
        error "$path: id_w $id_w A/um is outside the rows of length $key um,\
               $lowest to $highest A/um"
    }

    set index 0
    while {[lindex $rows $index 0] < $id_w} {
        incr index
    }
    set upper [lindex $rows $index]
    if {[lindex $upper 0] == $id_w} {
        set values [lrange $upper 1 end]
    } else {
        set lower [lindex $rows $index-1]
        set fraction [expr {log($id_w / [lindex $lower 0])
                            / log([lindex $upper 0] / [lindex $lower 0])}]
        set values [lmap low [lrange $lower 1 end] high [lrange $upper 1 end] {
            expr {$low + $fraction * ($high - $low)}
        }]
    }
    lassign $values gm_id sigma_id sigma_vgs
    dict create gm_id $gm_id sigma_id $sigma_id sigma_vgs $sigma_vgs
}

# Pair sigmas for FINGERS fingers a side, each drawing its own shift
proc ::munvik::mismatch::pair_sigma {device length id_w fingers} {
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "fingers '$fingers' is not a positive whole number"
    }
    set result [sigma $device $length $id_w]
    set root [expr {sqrt($fingers)}]
    foreach name {sigma_id sigma_vgs} {
        dict set result $name [expr {[dict get $result $name] / $root}]
    }
    return $result
}
