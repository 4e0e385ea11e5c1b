* rising edge first, each edge fast then slow
* ==============================================================================
*  two_rate_rising_first.sp   Two-rate edges, rising edge first
* ==============================================================================

* output
Vout   out 0 pwl(0 0.6 3n 0.6 5n 0.8 23n 1.0
+               53n 1.0 55n 0.8 61n 0.6 101n 0.6)

* shift, stepped up at 1 ns and down at 51 ns
Vshift out inn pwl(0 0.1 1n 0.1 2n 0.5 51n 0.5 52n 0.1 101n 0.1)

.control
set num_threads=1
tran 10p 101n 0 10p
.include benches/measure/step.ctl
.endc
.end
