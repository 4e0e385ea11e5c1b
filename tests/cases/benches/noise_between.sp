* input-referred noise of a known resistor network, off the 1 MHz point
* ==============================================================================
*  noise_between.sp   Sweep points at 0.95 and 1.05 MHz
* ==============================================================================
* R1 (1k) feeds a pole at 1 MHz (C1) and the buffered pole drives a divider
* of R2 and R3 (1k each). Referred to the input, R1 adds 4kT R1 and the
* divider adds 4kT (R2 || R3) / (0.5 |H|)^2, with |H|^2 = 1 / (1 + (f/1MHz)^2).
* At 1 MHz the density is sqrt(4kT 5000), 9.1039 nV/rtHz at 27 C. The
* sweep's points nearest 1 MHz are 0.95 and 1.05 MHz, with 8.9246 and
* 9.2886 nV/rtHz, and log-log between them gives 9.1093 nV/rtHz.

Vinp    in 0 dc 0 ac 1
Ebuffer buffered 0 in 0 1
R1      buffered pole 1k
C1      pole 0 159.1549431p
Efollow follower 0 pole 0 1
R2      follower out 1k
R3      out 0 1k

.control
set num_threads=1
noise v(out) vinp lin 10 0.55meg 1.45meg
.include benches/measure/noise.ctl
.endc
.end
