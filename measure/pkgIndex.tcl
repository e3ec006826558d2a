# Package index for upmix::measure

package ifneeded upmix::measure 1.0 [list source [file join $dir dft.tcl]]
