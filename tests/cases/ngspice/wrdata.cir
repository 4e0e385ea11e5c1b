* Divider writing its mid voltage to a data file
* ==============================================================================
*  wrdata.cir   Divider writing out.txt
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
dc Vin 0 1 0.1
wrdata out.txt v(mid)
let last = v(mid)[10]
print last
.endc
.end
