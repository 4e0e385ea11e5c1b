* common-mode rejection of an ideal OTA, swept short of 1 MHz
* ==============================================================================
*  cmrr_short_sweep.sp   AC sweep that ends at 100 kHz
* ==============================================================================
* The OTA and followers of cmrr_ideal.sp.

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
ac dec 20 1k 100k
.include benches/measure/cmrr.ctl
.endc
.end
