* falling edge first, each edge fast then slow
* ==============================================================================
*  two_rate_falling_first.sp   Two-rate edges, falling edge first
* ==============================================================================

* output
Vout   out 0 pwl(0 1.0 3n 1.0 5n 0.8 11n 0.6
+               53n 0.6 55n 0.8 73n 1.0 101n 1.0)

* shift, stepped down at 1 ns and up at 51 ns
Vshift out inn pwl(0 0.5 1n 0.5 2n 0.1 51n 0.1 52n 0.5 101n 0.5)

.control
set num_threads=1
tran 10p 101n 0 10p
.include benches/measure/step.ctl
.endc
.end
