* Gerbera-Upmix gain flatness across the RF band
.include harness.sp

.param rf_dbm=-20 lo_dbm=0 f_rf=50e6 f_lo=1.95e9
.param a_rf={sqrt(8*100*1e-3*10**(rf_dbm/10))/2}

* RF tone
vrfp src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrfn src_n 0 dc 0 sin(0 {-a_rf} {f_rf})

* High-linearity mode
vhl hl_src 0 {vdd}
vlp lp_src 0 0
vpd pd_src 0 0

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
set wr_singlescale
set wr_vecnames
option interp
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* RF 50 MHz, LO 1.95 GHz
tran 10p 60n 40n
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata flat_1.dat v(rf_p) v(rf_n) v(if_p) v(if_n)

* RF 450 MHz, LO 2.35 GHz
alterparam f_rf=450e6
alterparam f_lo=2.35e9
reset
tran 10p 60n 40n
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata flat_2.dat v(rf_p) v(rf_n) v(if_p) v(if_n)

* RF 850 MHz, LO 2.75 GHz
alterparam f_rf=850e6
alterparam f_lo=2.75e9
reset
tran 10p 60n 40n
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata flat_3.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
