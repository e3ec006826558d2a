* Gerbera-Upmix mode pins both high and both low
.include harness.sp

.param lo_dbm=0 f_lo=1.95e9 f_1=50e6 f_2=75e6
.param hl_level=1 lp_level=1 tone_dbm=-20 second=0
.param a_rf={sqrt(8*100*1e-3*10**(tone_dbm/10))/2}

* Two tones, stacked sources a side, the second off at the convert point
vrf1p src_p mid_p dc 0 sin(0 {a_rf} {f_1})
vrf2p mid_p 0 dc 0 sin(0 {second*a_rf} {f_2})
vrf1n src_n mid_n dc 0 sin(0 {-a_rf} {f_1})
vrf2n mid_n 0 dc 0 sin(0 {-second*a_rf} {f_2})

* Mode pins, both high first
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {lp_level*vdd}
vpd pd_src 0 0

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
set wr_singlescale
set wr_vecnames
option interp
save v(rf_p) v(rf_n) v(src_p) v(src_n) v(if_p) v(if_n) v(vdd) i(vdd)

* Both high, RF 50 MHz at -20 dBm
tran 10p 220n 200n
meas tran idd avg i(vdd) from=200n to=220n
meas tran vsup avg v(vdd) from=200n to=220n
let power_both_high_mw = -idd*vsup*1000
print power_both_high_mw
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata convert_both_high.dat v(rf_p) v(rf_n) v(if_p) v(if_n)

* Both high, -20 dBm a tone
alterparam second=1
reset
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata iip3_both_high.dat v(src_p) v(src_n) v(if_p) v(if_n)

* Numerical floor, one tone
alterparam second=0
reset
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata floor_both_high.dat v(src_p) v(src_n) v(if_p) v(if_n)

* Both low, RF 50 MHz at -20 dBm
alterparam hl_level=0
alterparam lp_level=0
reset
tran 10p 220n 200n
meas tran idd avg i(vdd) from=200n to=220n
meas tran vsup avg v(vdd) from=200n to=220n
let power_both_low_mw = -idd*vsup*1000
print power_both_low_mw
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata convert_both_low.dat v(rf_p) v(rf_n) v(if_p) v(if_n)

* Both low, -25 dBm a tone
alterparam tone_dbm=-25
alterparam second=1
reset
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata iip3_both_low.dat v(src_p) v(src_n) v(if_p) v(if_n)

alterparam second=0
reset
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata floor_both_low.dat v(src_p) v(src_n) v(if_p) v(if_n)
.endc
.end
