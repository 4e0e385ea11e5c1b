* Two capacitors on port a, one to ground and one to port b
* ==============================================================================
*  capacitors.spice   Known load for the capacitance deck
* ==============================================================================
.subckt pads a b
C1 a b 1p
C2 a 0 0.5p
.ends pads
