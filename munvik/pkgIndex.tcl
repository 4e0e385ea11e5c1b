# ==============================================================================
#  pkgIndex.tcl   Package index of the munvik Tcl package
# ==============================================================================

package ifneeded munvik 0.1 [list source [file join $dir munvik.tcl]]
