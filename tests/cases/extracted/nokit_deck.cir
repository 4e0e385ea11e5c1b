* Deck whose transistor has a model of no kit
* ==============================================================================
*  nokit_deck.cir   Deck with a transistor of no kit
* ==============================================================================
Vin in 0 1
M1 in in 0 0 nokit w=1u l=1u
.control
set num_threads=1
op
print i(vin)
.endc
.end
