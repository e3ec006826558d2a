* Gerbera-Upmix hard macro: the bias and one channel
* This is the level that layout/upmix_ip.tcl draws and that LVS compares with it, so it holds no
* wire loads, which as ideal capacitors would fail LVS. A run that lists the macro with its layout
* simulates the wires as extracted, and a run of it as a schematic has no wiring between the blocks.

.include upmix_bias.spice
.include upmix_input.spice
.include upmix_core.spice
.include upmix_load.spice
.include upmix_follower.spice
.include upmix_channel.spice

.subckt upmix_ip rf_p rf_n lo_p lo_n out_p out_n if_p if_n iref hl lp pd vdd vss vss_core

xbias iref rfb lob itail ifol pd vdd vss upmix_bias
xchan rf_p rf_n lo_p lo_n rfb lob out_p out_n if_p if_n itail ifol hl lp vdd vss vss_core upmix_channel

.ends upmix_ip
