* Gerbera-Upmix conversion gain after a wake from power-down
.include harness.sp

.param rf_dbm=-20 lo_dbm=0 f_rf=50e6 f_lo=1.95e9 hl_level=1
.param a_rf={sqrt(8*100*1e-3*10**(rf_dbm/10))/2}

* RF tone from the start
vrfp src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrfn src_n 0 dc 0 sin(0 {-a_rf} {f_rf})

* Mode pins, high-linearity first; power-down high at the operating point, falling at 10 ns
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {(1-hl_level)*vdd}
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 11n 0)

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
set wr_singlescale
set wr_vecnames
option interp
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* High-linearity mode, 240 ns after the edge at the convert bench's step
tran 10p 250n
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata wake_hl.dat v(rf_p) v(rf_n) v(if_p) v(if_n)

* Low-power mode
alterparam hl_level=0
reset
tran 10p 250n
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
wrdata wake_lp.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
