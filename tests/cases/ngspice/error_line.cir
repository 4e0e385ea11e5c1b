* Divider whose control section ends on an error line
* ==============================================================================
*  error_line.cir   Divider followed by a division by zero
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
print v(mid)
print 1/0
.endc
.end
