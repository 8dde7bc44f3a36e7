# ----------------------------------------------------------------------------
# pkgIndex.tcl   package index for the arithcells Tcl packages
# ----------------------------------------------------------------------------

package ifneeded arithcells 1.0 [list source [file join $dir arithcells.tcl]]
package ifneeded arithcells::spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded arithcells::wave 1.0 [list source [file join $dir wave.tcl]]
package ifneeded arithcells::char 1.0 [list source [file join $dir char.tcl]]
package ifneeded arithcells::liberty 1.0 [list source [file join $dir liberty.tcl]]
package ifneeded arithcells::compare 1.0 [list source [file join $dir compare.tcl]]
