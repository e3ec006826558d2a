* Gerbera-Upmix conversion gain and power
.include harness.sp

.param rf_dbm=-20 lo_dbm=0 f_rf=50e6 f_lo=1.95e9 hl_level=1
.param a_rf={sqrt(8*100*1e-3*10**(rf_dbm/10))/2}

* RF tone
vrfp src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrfn src_n 0 dc 0 sin(0 {-a_rf} {f_rf})

* Mode pins, high-linearity first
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
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) i(vdd)

* High-linearity mode
* 12.5 ps moves gain by more than 0.05 dB at ss_hot, so the step stays at 10 ps.
tran 10p 60n 40n
meas tran idd avg i(vdd) from=40n to=60n
meas tran vsup avg v(vdd) from=40n to=60n
let power_hl_mw = -idd*vsup*1000
print power_hl_mw
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata convert_hl.dat v(rf_p) v(rf_n) v(if_p) v(if_n)

* Low-power mode
alterparam hl_level=0
reset
tran 10p 60n 40n
meas tran idd avg i(vdd) from=40n to=60n
meas tran vsup avg v(vdd) from=40n to=60n
let power_lp_mw = -idd*vsup*1000
print power_lp_mw
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata convert_lp.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
