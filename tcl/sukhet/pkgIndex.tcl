package ifneeded sukhet::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded sukhet::spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded sukhet::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded sukhet::trim 1.0 [list source [file join $dir trim.tcl]]
