# Package index for upmix::model

package ifneeded upmix::model 1.0 [list source [file join $dir model.tcl]]
