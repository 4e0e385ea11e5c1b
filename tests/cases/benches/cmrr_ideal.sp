* common-mode rejection of an ideal OTA as a shifted follower
* ==============================================================================
*  cmrr_ideal.sp   Ideal OTA of known differential and common-mode gain
* ==============================================================================
* out = A (vp - vn) + Acm (vp + vn) / 2 with A = 20 / (1 + jf / 1 MHz) and
* Acm = 0.1. At 1 MHz |A| / Acm = 141.421, or 43.010 dB. The first
* follower alone gives |1 + A - Acm/2| / Acm = 148.292, or 43.422 dB.

.subckt ideal_ota vdd vss inp inn out ibias
Ediff   difference vss inp inn 20
Rpole   difference pole 1k
Cpole   pole vss 159.1549431p
Ecommon common_gain vss poly(2) inp vss inn vss 0 0.05 0.05
Eout    out sum pole vss 1
Esum    sum vss common_gain vss 1
Rbias   ibias vss 10k
.ends

Vsupply supply 0 1.8
Vsense  supply vdd 0
Vground vss 0 0

Xdut    vdd vss inp inn out ibias ideal_ota
Iref    supply ibias 10u
Vcommon common 0 dc 0 ac 1
Vinp    inp common 0.42
Vshift  out shifted 0.48
Ecommon inn shifted common 0 1
CL      out 0 5p

Xloop       vdd vss inp_loop inn_loop out_loop ibias_loop ideal_ota
Iref_loop   supply ibias_loop 10u
Vinp_loop   inp_loop 0 dc 0.42 ac 1
Vshift_loop out_loop inn_loop 0.48
CL_loop     out_loop 0 5p

.control
set num_threads=1
ac dec 20 100k 10meg
.include benches/measure/cmrr.ctl
.endc
.end
