* ==============================================================================
*  beside.inc   Include found beside its bench
* ==============================================================================

.param beside_level = 1
