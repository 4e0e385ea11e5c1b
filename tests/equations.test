# ==============================================================================
#  equations.test   Design equations against hand calculations
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

# A figure within one part in a million of the hand value reads "agree".
# Otherwise both are returned so that a failure shows the figure.
proc near {value expected} {
    if {abs($value - $expected) <= 1e-6 * abs($expected)} {
        return agree
    }
    return "got $value, hand value $expected"
}

proc call {name args} {
    ::munvik::equations::$name {*}$args
}

# ------------------------------------------------------------------------------
#  Gain-bandwidth
# ------------------------------------------------------------------------------

test equations-gbw-one-stage {one-stage GBW is gm over 2 pi CL} -body {
    # 1.5e-3 / (2 pi 3e-12) = 1.5e-3 / 1.8849556e-11 = 7.9577472e7 Hz
    # (without 2 pi it would be 5e8 Hz)
    near [call gbw_one_stage_hz 1.5e-3 3e-12] 7.9577472e7
} -result agree

test equations-gm-one-stage {gm for a one-stage GBW is 2 pi GBW CL} -body {
    # 2 pi 50e6 3e-12 = 2 pi 1.5e-4 = 9.4247780e-4 S
    near [call gm_one_stage_s 50e6 3e-12] 9.4247780e-4
} -result agree

test equations-gbw-miller {Miller GBW is gm1 over 2 pi Cc} -body {
    # 3e-3 / (2 pi 5e-12) = 3e-3 / 3.1415927e-11 = 9.5492966e7 Hz
    near [call gbw_miller_hz 3e-3 5e-12] 9.5492966e7
} -result agree

test equations-gm-miller {gm1 for a Miller GBW is 2 pi GBW Cc} -body {
    # 2 pi 20e6 5e-12 = 2 pi 1e-4 = 6.2831853e-4 S
    near [call gm_miller_s 20e6 5e-12] 6.2831853e-4
} -result agree

test equations-gbw-symmetrical {symmetrical GBW is B gm1 over 2 pi CL} -body {
    # 3 x 1e-3 / (2 pi 4e-12) = 3e-3 / 2.5132741e-11 = 1.1936621e8 Hz
    near [call gbw_symmetrical_hz 1e-3 4e-12 3] 1.1936621e8
} -result agree

test equations-gm-symmetrical {gm1 for a symmetrical GBW is 2 pi GBW CL over B} -body {
    # 2 pi 30e6 4e-12 / 3 = 7.5398224e-4 / 3 = 2.5132741e-4 S
    near [call gm_symmetrical_s 30e6 4e-12 3] 2.5132741e-4
} -result agree

test equations-gbw-round-trip {each inverse gives back the forward GBW} -body {
    list \
        [near [call gbw_one_stage_hz [call gm_one_stage_s 37e6 7e-12] 7e-12] 37e6] \
        [near [call gbw_miller_hz [call gm_miller_s 37e6 7e-12] 7e-12] 37e6] \
        [near [call gbw_symmetrical_hz \
                   [call gm_symmetrical_s 37e6 7e-12 4] 7e-12 4] 37e6]
} -result {agree agree agree}

# ------------------------------------------------------------------------------
#  Slew rate
# ------------------------------------------------------------------------------

test equations-slew-cascode {cascode slew is Itail over CL} -body {
    # 100e-6 / 4e-12 = 2.5e7 V/s
    near [call slew_cascode_v_per_s 100e-6 4e-12] 2.5e7
} -result agree

test equations-slew-symmetrical {symmetrical slew is B Itail over CL} -body {
    # 3 x 100e-6 / 4e-12 = 7.5e7 V/s
    near [call slew_symmetrical_v_per_s 100e-6 4e-12 3] 7.5e7
} -result agree

test equations-slew-miller-first {Miller slew set by the first stage} -body {
    # Itail / Cc = 100e-6 / 5e-12 = 2e7 V/s
    # Iout / CL  = 1e-3 / 20e-12  = 5e7 V/s, so the first stage limits
    # (Cc and CL swapped would give 5e6 V/s)
    set slew [call slew_miller 100e-6 5e-12 1e-3 20e-12]
    list [near [dict get $slew slew_v_per_s] 2e7] [dict get $slew limit]
} -result {agree first_stage}

test equations-slew-miller-output {Miller slew set by the output stage} -body {
    # Itail / Cc = 200e-6 / 2e-12  = 1e8 V/s
    # Iout / CL  = 300e-6 / 10e-12 = 3e7 V/s, so the output stage limits
    set slew [call slew_miller 200e-6 2e-12 300e-6 10e-12]
    list [near [dict get $slew slew_v_per_s] 3e7] [dict get $slew limit]
} -result {agree output_stage}

test equations-slew-miller-tie {equal Miller limits name the first stage} -body {
    # 100e-6 / 5e-12 = 2e7 V/s and 400e-6 / 20e-12 = 2e7 V/s
    set slew [call slew_miller 100e-6 5e-12 400e-6 20e-12]
    list [near [dict get $slew slew_v_per_s] 2e7] [dict get $slew limit]
} -result {agree first_stage}

# ------------------------------------------------------------------------------
#  Output resistance and gain
# ------------------------------------------------------------------------------

test equations-cascode-rout {cascode output resistance} -body {
    # (1 + (1e-3 + 0.2e-3) 50e3) 40e3 + 50e3 = 61 x 40e3 + 50e3 = 2.49e6 ohm
    # (without gmb 2.09e6, without the leading 1 2.45e6)
    near [call cascode_rout_ohm 1e-3 0.2e-3 50e3 40e3] 2.49e6
} -result agree

test equations-cascode-rout-no-body {a cascode with gmb of zero} -body {
    # (1 + 1e-3 x 50e3) 40e3 + 50e3 = 51 x 40e3 + 50e3 = 2.09e6 ohm
    near [call cascode_rout_ohm 1e-3 0 50e3 40e3] 2.09e6
} -result agree

test equations-dc-gain {gain is gm over the sum of the output conductances} -body {
    # 1e-3 / (2e-6 + 3e-6) = 200
    near [call dc_gain_v_per_v 1e-3 {2e-6 3e-6}] 200
} -result agree

test equations-miller-gain {two-stage gain is the product of the stage gains} -body {
    # first stage  1e-3 / (4e-6 + 6e-6)    = 100
    # second stage 10e-3 / (50e-6 + 150e-6) = 50
    # 100 x 50 = 5000
    near [call miller_gain_v_per_v 1e-3 4e-6 6e-6 10e-3 50e-6 150e-6] 5000
} -result agree

# ------------------------------------------------------------------------------
#  Miller compensation
# ------------------------------------------------------------------------------

test equations-miller-pole {non-dominant pole is gm6 over 2 pi CL} -body {
    # 20e-3 / (2 pi 8e-12) = 20e-3 / 5.0265482e-11 = 3.9788736e8 Hz
    near [call miller_pole_hz 20e-3 8e-12] 3.9788736e8
} -result agree

test equations-miller-gm6-min {gm6,min is 2 pi CL pole_ratio GBW} -body {
    # 2 pi 8e-12 x 3 x 25e6 = 2 pi 6e-4 = 3.7699112e-3 S
    # (the report's factor of 1/3 would give 1.2566371e-3 S)
    near [call miller_gm6_min_s 8e-12 25e6 3] 3.7699112e-3
} -result agree

test equations-miller-zero {right-half-plane zero is gm6 over 2 pi Cc} -body {
    # 20e-3 / (2 pi 2e-12) = 20e-3 / 1.2566371e-11 = 1.5915494e9 Hz
    # (CL = 8e-12 in its place would give the pole's 3.98e8 Hz)
    near [call miller_zero_hz 20e-3 2e-12] 1.5915494e9
} -result agree

test equations-miller-gm6-rule {gm6 is gm1 times 4 CL over Cc} -body {
    # 1e-3 x 4 x 8e-12 / 2e-12 = 1e-3 x 16 = 16e-3 S
    # (CL and Cc swapped would give 1e-3 S)
    near [call miller_gm6_rule_s 1e-3 8e-12 2e-12] 16e-3
} -result agree

# ------------------------------------------------------------------------------
#  Supply current
# ------------------------------------------------------------------------------

test equations-telescopic-supply {telescopic supply is both input devices} -body {
    near [call telescopic_supply_a 120e-6] 240e-6
} -result agree

test equations-folded-currents {folded cascode tail, branch, sink and supply} -body {
    # ID1 100 uA, branch 0.6 x 100 = 60 uA, sink 160 uA, tail 200 uA
    # supply: tail 200 + two branches 120 = two sinks 320 uA
    set currents [call folded_cascode_currents 100e-6 0.6]
    lmap {key value} {tail_a 200e-6 branch_a 60e-6 sink_a 160e-6 supply_a 320e-6} {
        list $key [near [dict get $currents $key] $value]
    }
} -result {{tail_a agree} {branch_a agree} {sink_a agree} {supply_a agree}}

test equations-folded-ratio-one {equal branch current doubles the telescopic supply} -body {
    set currents [call folded_cascode_currents 120e-6 1]
    near [expr {[dict get $currents supply_a] / [call telescopic_supply_a 120e-6]}] 2.0
} -result agree

# ------------------------------------------------------------------------------
#  Figure of merit
# ------------------------------------------------------------------------------

test equations-fom {FOM is GBW CL over Ibias in MHz pF/mA} -body {
    # 10 MHz x 20 pF / 0.24 mA = 200 / 0.24 = 833.33333 MHz pF/mA
    near [call fom_mhz_pf_per_ma 10e6 20e-12 240e-6] 833.33333
} -result agree

# ------------------------------------------------------------------------------
#  Refused arguments
# ------------------------------------------------------------------------------

test equations-zero-load {a load of zero is refused by name} -body {
    call gbw_one_stage_hz 1e-3 0
} -returnCodes error \
  -result {gbw_one_stage_hz: cload_f must be a positive number, not '0'}

test equations-negative-current {a negative tail current is refused by name} -body {
    call slew_cascode_v_per_s -100e-6 4e-12
} -returnCodes error \
  -result {slew_cascode_v_per_s: itail_a must be a positive number, not '-100e-6'}

test equations-zero-compensation {a compensation capacitance of zero is refused} -body {
    call slew_miller 100e-6 0 1e-3 20e-12
} -returnCodes error \
  -result {slew_miller: ccomp_f must be a positive number, not '0'}

test equations-word-for-number {a word in place of a number is refused} -body {
    call miller_gm6_min_s 20e-12 50e6 three
} -returnCodes error \
  -result {miller_gm6_min_s: pole_ratio must be a positive number, not 'three'}

test equations-zero-conductance {a conductance of zero is refused} -body {
    call dc_gain_v_per_v 1e-3 {2e-6 0}
} -returnCodes error \
  -result {dc_gain_v_per_v: conductances_s element 1 must be a positive number, not '0'}

test equations-no-conductance {an empty conductance list is refused} -body {
    call dc_gain_v_per_v 1e-3 {}
} -returnCodes error -result {dc_gain_v_per_v: conductances_s is empty}

test equations-miller-gain-conductance {a negative gds in the two-stage gain is refused} -body {
    call miller_gain_v_per_v 1e-3 4e-6 6e-6 10e-3 -50e-6 150e-6
} -returnCodes error \
  -result {miller_gain_v_per_v: gds6_s must be a positive number, not '-50e-6'}

test equations-negative-body {a negative gmb is refused} -body {
    call cascode_rout_ohm 1e-3 -0.2e-3 50e3 40e3
} -returnCodes error \
  -result {cascode_rout_ohm: gmb_s must be a number of zero or more, not '-0.2e-3'}

test equations-zero-bias {a FOM at zero bias current is refused} -body {
    call fom_mhz_pf_per_ma 10e6 20e-12 0.0
} -returnCodes error \
  -result {fom_mhz_pf_per_ma: ibias_a must be a positive number, not '0.0'}

test equations-zero-branch {a branch ratio of zero is refused} -body {
    call folded_cascode_currents 100e-6 0
} -returnCodes error \
  -result {folded_cascode_currents: branch_ratio must be a positive number, not '0'}

test equations-garbled-input-current {an input current with a unit suffix is refused} -body {
    call folded_cascode_currents 100u 1
} -returnCodes error \
  -result {folded_cascode_currents: id1_a must be a positive number, not '100u'}

cleanupTests
