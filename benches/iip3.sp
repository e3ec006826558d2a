* Gerbera-Upmix two-tone IIP3
.include harness.sp

.param lo_dbm=0 f_lo=1.95e9 f_1=50e6 f_2=75e6
.param hl_level=1 tone_dbm=-20 second=1
.param a_rf={sqrt(8*100*1e-3*10**(tone_dbm/10))/2}

* Two tones, stacked sources a side
vrf1p src_p mid_p dc 0 sin(0 {a_rf} {f_1})
vrf2p mid_p 0 dc 0 sin(0 {second*a_rf} {f_2})
vrf1n src_n mid_n dc 0 sin(0 {-a_rf} {f_1})
vrf2n mid_n 0 dc 0 sin(0 {-second*a_rf} {f_2})

* Mode pins
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {(1-hl_level)*vdd}
vpd pd_src 0 0

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
set wr_singlescale
set wr_vecnames
option interp
save v(src_p) v(src_n) v(if_p) v(if_n)

* High-linearity mode, -20 dBm a tone
* The IM3 products and the one-tone floor need 5 ps; 6.25 ps already moves iip3_hl by 0.35 dB.
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata iip3_hl.dat v(src_p) v(src_n) v(if_p) v(if_n)

* Numerical floor, one tone
alterparam second=0
reset
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata floor_hl.dat v(src_p) v(src_n) v(if_p) v(if_n)

* Low-power mode, -25 dBm a tone
alterparam hl_level=0
alterparam tone_dbm=-25
alterparam second=1
reset
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata iip3_lp.dat v(src_p) v(src_n) v(if_p) v(if_n)

alterparam second=0
reset
tran 5p 240n 200n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata floor_lp.dat v(src_p) v(src_n) v(if_p) v(if_n)
.endc
.end
