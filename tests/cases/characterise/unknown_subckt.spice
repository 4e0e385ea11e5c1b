* ==============================================================================
*  unknown_subckt.spice   Netlist whose subcircuit has another name
* ==============================================================================

.subckt other_ota vdd vss inp inn out ibias
R1 out vss 1k
.ends
