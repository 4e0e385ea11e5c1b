* input-referred noise of a known resistor network, swept short of 1 MHz
* ==============================================================================
*  noise_short_sweep.sp   Noise sweep that ends at 100 kHz
* ==============================================================================
* The network of noise_network.sp, whose sweep stops below 1 MHz.

Vinp    in 0 dc 0 ac 1
Ebuffer buffered 0 in 0 1
R1      buffered pole 1k
C1      pole 0 159.1549431p
Efollow follower 0 pole 0 1
R2      follower out 1k
R3      out 0 1k

.control
set num_threads=1
noise v(out) vinp dec 10 1k 100k
.include benches/measure/noise.ctl
.endc
.end
