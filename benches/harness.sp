* Gerbera-Upmix fixture with the whole mixer
.include fixture.sp

xdut rf_p rf_n lo_p lo_n if_p if_n iref hl lp pd vdd 0 vss_core upmix
