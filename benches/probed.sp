* Gerbera-Upmix fixture with the bias and the channel wired as in the macro
* The core's reference current is read on its way from the bias. The tail bench that uses this
* fixture reads DC currents, so it carries none of the wire loads.
.include fixture.sp

xbias iref rfb lob itail_bias ifol pd vdd 0 upmix_bias
vitail itail_bias itail 0
xchan rf_p rf_n lo_p lo_n rfb lob out_p out_n if_p if_n itail ifol hl lp vdd 0 vss_core upmix_channel
xcoil out_p out_n vdd upmix_coil
xwell if_p if_n vdd upmix_well
