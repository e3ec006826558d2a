* Gerbera-Upmix fixture with the macro and its coils at the top level
* A probe inside the macro (v(xip.xchan.xcore.sp)) then also reaches its flat extraction.
.include fixture.sp

xip rf_p rf_n lo_p lo_n out_p out_n if_p if_n iref hl lp pd vdd 0 vss_core upmix_ip
xcoil out_p out_n vdd upmix_coil
xwell if_p if_n vdd upmix_well
