# ==============================================================================
#  examples.test   Worked examples recomputed against the locked file
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

set cases  [file join $root tests cases examples]
set locked [file join $root spec worked_examples.toml]
set work   [file join $root build tests examples]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    file join $::cases $name.toml
}

proc near {value expected} {
    if {abs($value - $expected) <= 1e-6 * abs($expected)} {
        return agree
    }
    return "got $value, hand value $expected"
}

proc figure {path name} {
    foreach row [dict get [::munvik::equations::figures $path] figures] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no figure $name"
}

proc verdicts {path} {
    lmap row [dict get [::munvik::equations::figures $path] figures] {
        list [dict get $row name] [dict get $row verdict]
    }
}

# Runs a tclsh script and returns its exit status and output
proc child {arguments} {
    set status 0
    if {[catch {exec [info nameofexecutable] {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "child run failed: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

proc munvik {args} {
    child [list [file join $::root bin munvik] {*}$args]
}

# Names of the figures that a printed run marks FAIL
proc failed_names {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s.*\sFAIL$} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
#  Locked file
# ------------------------------------------------------------------------------

test examples-locked-pass {every judged figure of the locked file passes} -body {
    ::munvik::equations::examples $locked
} -match glob -output {*0 of 7 figures failed*} -result 0

test examples-locked-verdicts {verdicts of the locked file} -body {
    verdicts $locked
} -result {{telescopic.gm_s pass} {telescopic.id_a pass}\
           {telescopic.fom_mhz_pf_ma pass} {folded_cascode.total_a pass}\
           {folded_cascode.current_ratio pass} {two_stage_miller.gm6_min_s pass} {symmetrical.gm_s pass}\
           {two_stage_miller.fom_mhz_pf_ma compared}}

test examples-telescopic-gm {telescopic gm is 2 pi GBW CL} -body {
    # 2 pi 10e6 20e-12 = 2 pi 2e-4 = 1.2566371e-3 S, printed 1.2e-3 S
    # (1.2566371 - 1.2) / 1.2 = +4.72%
    set row [figure $locked telescopic.gm_s]
    list [near [dict get $row recomputed] 1.2566371e-3] \
        [near [dict get $row difference_pct] 4.7197551]
} -result {agree agree}

test examples-telescopic-id {telescopic ID per input device is gm over gm/ID} -body {
    # 1.2566371e-3 / 10 = 1.2566371e-4 A, printed 120e-6 A
    near [dict get [figure $locked telescopic.id_a] recomputed] 1.2566371e-4
} -result agree

test examples-telescopic-fom {telescopic FOM takes both input devices as Ibias} -body {
    # Ibias = 2 x 125.66371 uA = 0.25132741 mA
    # 10 MHz x 20 pF / 0.25132741 mA = 795.77472 MHz pF/mA, printed 833
    # (795.77472 - 833) / 833 = -4.47%
    set row [figure $locked telescopic.fom_mhz_pf_ma]
    list [near [dict get $row recomputed] 795.77472] \
        [near [dict get $row difference_pct] -4.4688209]
} -result {agree agree}

test examples-folded-total {folded cascode total is both sinks at the input current plus the branch} -body {
    # 2 x (125.66371 + 125.66371) uA = 502.65482 uA, printed 480 uA
    # (502.65482 - 480) / 480 = +4.72%
    set row [figure $locked folded_cascode.total_a]
    list [near [dict get $row recomputed] 502.65482e-6] \
        [near [dict get $row printed] 480e-6] \
        [near [dict get $row difference_pct] 4.7197551]
} -result {agree agree agree}

test examples-folded-ratio {folded cascode takes twice the telescopic current} -body {
    # 502.65482 uA over 2 x 125.66371 uA
    set row [figure $locked folded_cascode.current_ratio]
    list [near [dict get $row recomputed] 2.0] [near [dict get $row printed] 2]
} -result {agree agree}

test examples-miller-gm6-min {two-stage gm6,min follows the report's equation (15)} -body {
    # 2 pi 20e-12 x 3 x 50e6 = 2 pi 3e-3 = 18.849556e-3 S, printed 18.8e-3 S.
    # Equation (11) with its factor of 1/3 would give 6.28e-3 S, which the
    # example's 18.8 mS does not follow.
    near [dict get [figure $locked two_stage_miller.gm6_min_s] recomputed] \
        18.849556e-3
} -result agree

test examples-symmetrical-gm {symmetrical gm is 2 pi GBW CL over B} -body {
    # 2 pi 50e6 20e-12 / 5 = 6.2831853e-3 / 5 = 1.2566371e-3 S, printed 1.2e-3 S
    near [dict get [figure $locked symmetrical.gm_s] recomputed] 1.2566371e-3
} -result agree

# ------------------------------------------------------------------------------
#  Two-stage FOM
# ------------------------------------------------------------------------------

test examples-miller-fom-value {two-stage FOM from the example's own currents} -body {
    # 50 MHz x 20 pF / (0.25 + 2.5) mA = 1000 / 2.75 = 363.63636 MHz pF/mA
    set row [figure $locked two_stage_miller.fom_mhz_pf_ma]
    list [near [dict get $row recomputed] 363.63636] \
        [near [dict get $row printed] 330] [dict get $row verdict]
} -result {agree agree compared}

test examples-miller-fom-line {the two-stage FOM line says compared} -body {
    lindex [munvik examples] 1
} -match regexp \
  -result {\ntwo_stage_miller\.fom_mhz_pf_ma +363\.64 +330 +\+10\.19 +compared\n}

test examples-miller-fom-not-counted {a stated FOM far from the recomputed one fails nothing} -body {
    list [::munvik::equations::examples [case stated_fom_far]] \
        [dict get [figure [case stated_fom_far] two_stage_miller.fom_mhz_pf_ma] verdict]
} -match glob -output {*two_stage_miller.fom_mhz_pf_ma*compared*0 of 7 figures failed*} \
  -result {0 compared}

# ------------------------------------------------------------------------------
#  Tolerance
# ------------------------------------------------------------------------------
# The recomputed telescopic gm is 1.2566371e-3 S, and each case moves only
# the printed one. 1.1956585e-3 leaves +5.10%, 1.1979381e-3 +4.90%,
# 1.3241697e-3 -5.10% and 1.3213849e-3 -4.90%.

test examples-past-tolerance-plus {a figure 5.1% above the printed one fails} -body {
    ::munvik::equations::examples [case past_tolerance_plus]
} -match glob -output {*telescopic.gm_s*+5.10*FAIL*1 of 7 figures failed*} -result 1

test examples-inside-tolerance-plus {a figure 4.9% above the printed one passes} -body {
    ::munvik::equations::examples [case inside_tolerance_plus]
} -match glob -output {*telescopic.gm_s*+4.90*pass*0 of 7 figures failed*} -result 0

test examples-past-tolerance-minus {a figure 5.1% below the printed one fails} -body {
    ::munvik::equations::examples [case past_tolerance_minus]
} -match glob -output {*telescopic.gm_s*-5.10*FAIL*1 of 7 figures failed*} -result 1

test examples-inside-tolerance-minus {a figure 4.9% below the printed one passes} -body {
    ::munvik::equations::examples [case inside_tolerance_minus]
} -match glob -output {*telescopic.gm_s*-4.90*pass*0 of 7 figures failed*} -result 0

# ------------------------------------------------------------------------------
#  Missing and garbled input
# ------------------------------------------------------------------------------

test examples-missing-file {a missing example file fails} -body {
    ::munvik::equations::examples [case absent]
} -returnCodes error \
  -result "worked examples file [case absent] does not exist"

test examples-missing-key {a missing key names its table and key} -body {
    ::munvik::equations::examples [case missing_key]
} -returnCodes error \
  -result "worked examples [case missing_key] has no \[telescopic\] gm_s"

test examples-missing-table {a missing table is named} -body {
    ::munvik::equations::examples [case missing_table]
} -returnCodes error \
  -result "worked examples [case missing_table] has no table \[symmetrical\]"

test examples-garbled-value {a string in place of a number fails} -body {
    ::munvik::equations::examples [case garbled_value]
} -returnCodes error \
  -result "worked examples [case garbled_value] \[telescopic\] gm_s is '1.2 mS', not a number"

test examples-garbled-number {a number with a unit suffix fails to read} -body {
    ::munvik::equations::examples [case garbled_number]
} -returnCodes error \
  -result "[case garbled_number] line 11: bad number 1.2mS"

test examples-zero-load {a load capacitance of zero fails} -body {
    ::munvik::equations::examples [case zero_load]
} -returnCodes error \
  -result "worked examples [case zero_load] \[telescopic\] cload_f is 0, not a positive number"

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

test examples-command-pass {munvik examples exits 0 on the locked file} -body {
    lindex [munvik examples] 0
} -result 0

test examples-command-fail {munvik examples exits 1 when a figure fails} -body {
    lassign [munvik examples --file [case past_tolerance_plus]] status output
    list $status [failed_names $output]
} -result {1 telescopic.gm_s}

test examples-command-missing {munvik examples exits 1 on a missing file} -body {
    munvik examples --file [case absent]
} -result [list 1 "munvik: worked examples file [case absent] does not exist"]

test examples-command-usage {munvik examples refuses an unknown option} -body {
    lindex [munvik examples --folder x] 0
} -result 2

# ------------------------------------------------------------------------------
#  Planted equation faults
# ------------------------------------------------------------------------------
# Every run uses a copy of the package. Without 2 pi the one-stage gm comes out
# 2 pi too low, which fails the telescopic gm, ID and FOM, the folded
# cascode's total, which is formed from the same input current, and, through
# the same equation, the symmetrical gm. The folded cascode's current ratio
# is independent of gm and still passes.

proc copy_run {name patch} {
    set copy [file join $::work $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root munvik] $copy
    if {$patch ne ""} {
        if {[catch {exec patch -p1 -d $copy -i $patch 2>@1} message]} {
            error "patch did not apply: $message"
        }
    }
    set script [file join $::work $name.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path $copy]
    puts $channel "package require munvik"
    puts $channel "puts \"root \$::munvik::root\""
    puts $channel "exit \[::munvik::equations::command [list [list --file $::locked]]\]"
    close $channel

    lassign [child [list $script]] status output
    if {![regexp {^root (\S+)\n} $output -> used] || $used ne $copy} {
        error "the child run did not load the copy: $output"
    }
    list $status [failed_names $output]
}

test examples-fault-unpatched {an unpatched copy passes} -body {
    copy_run unpatched ""
} -result {0 {}}

test examples-fault-two-pi {a copy without the one-stage 2 pi fails} -body {
    copy_run two_pi [file join $root tests faults gbw_two_pi.patch]
} -result {1 {telescopic.gm_s telescopic.id_a telescopic.fom_mhz_pf_ma folded_cascode.total_a symmetrical.gm_s}}

# Half the branch current gives 3 x 125.66371 = 376.99 uA against the printed
# 480 uA (-21.5%) and a ratio of 1.5 against 2 (-25%).
test examples-fault-folded-branch {a copy with the branch current halved fails} -body {
    copy_run folded_branch [file join $root tests faults folded_branch_half.patch]
} -result {1 {folded_cascode.total_a folded_cascode.current_ratio}}

cleanupTests
