# ==============================================================================
#  worker.tcl   Sizing worker process of munvik size
# ==============================================================================

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require munvik

::munvik::size::serve
