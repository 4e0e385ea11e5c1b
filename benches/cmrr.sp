* common-mode rejection of the folded-cascode OTA as a shifted follower
* ==============================================================================
*  cmrr.sp   Common-mode rejection at 1 MHz
* ==============================================================================

.include benches/levels.inc

Vsupply supply 0 {vdd}
Vsense  supply vdd 0
Vground vss 0 0

* follower with the common-mode source in series with both inputs
Xdut    vdd vss inp inn out ibias folded_cascode
Iref    supply ibias {iref}
Vcommon common 0 dc 0 ac 1
Vinp    inp common {vin_cm}
Vshift  out shifted {vshift}
Ecommon inn shifted common 0 1
CL      out 0 {cload}

* Reference follower driven at its non-inverting input alone. Its closed-loop
* gain is divided out of the first follower's, as derived in
* benches/measure/cmrr.ctl.
Xloop       vdd vss inp_loop inn_loop out_loop ibias_loop folded_cascode
Iref_loop   supply ibias_loop {iref}
Vinp_loop   inp_loop 0 dc {vin_cm} ac 1
Vshift_loop out_loop inn_loop {vshift}
CL_loop     out_loop 0 {cload}

.control
set num_threads=1
ac dec 20 100k 10meg
.include benches/measure/cmrr.ctl
.endc
.end
