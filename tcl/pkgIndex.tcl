# ----------------------------------------------------------------------------
# pkgIndex.tcl   package index for the arithcells Tcl packages
# ----------------------------------------------------------------------------

package ifneeded arithcells 1.0 [list source [file join $dir arithcells.tcl]]
