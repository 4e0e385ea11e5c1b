* Deck printing values that are not plain numbers
* ==============================================================================
*  not_number.cir   Printed values, three of them not numbers
* ==============================================================================
Vin in 0 1
R1 in 0 1k
.control
set num_threads=1
op
echo gain = abc
echo ratio = nan
let pair = 1 + j(2)
print pair
echo small = -2.5e-3
.endc
.end
