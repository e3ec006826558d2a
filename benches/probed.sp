* Gerbera-Upmix fixture with the blocks wired as in the top
* The core's reference current is read on its way from the bias.
.include fixture.sp

xbias iref rf_p rf_n lo_p lo_n rfg_p rfg_n log_p log_n itail_bias ifol pd vdd 0 upmix_bias
vitail itail_bias itail 0
xchan rfg_p rfg_n log_p log_n out_p out_n if_p if_n itail ifol hl lp vdd 0 vss_core upmix_channel
xcoil out_p out_n vdd upmix_coil
xwell if_p if_n vdd upmix_well
