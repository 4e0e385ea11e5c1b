* bench whose include does not exist
* ==============================================================================
*  missing_include.sp   Include found neither beside nor at the root
* ==============================================================================

.include benches/no_such_levels.inc

.control
set num_threads=1
op
.endc
.end
