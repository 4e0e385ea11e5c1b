* Deck that runs and prints no current
* ==============================================================================
*  silent.cir   Deck that prints no current
* ==============================================================================
Vin in 0 1
R1 in 0 1k
.control
set num_threads=1
op
.endc
.end
