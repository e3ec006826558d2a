* Gerbera-Upmix supply power and pin levels in power-down, LO running
.include harness.sp

.param lo_dbm=0 f_lo=1.95e9 hl_level=1

* RF idle
vrfp src_p 0 0
vrfn src_n 0 0

* Power-down high from the start, mode pins set as in high-linearity mode first
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {(1-hl_level)*vdd}
vpd pd_src 0 {vdd}

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
save v(vdd) i(vdd) v(if_p) v(if_n) v(xdut.out_p)

* The operating point is the power-down state, so 20 ns of LO settle the coupling capacitors'
* charge, and the next 20 ns hold 39 LO periods. The step is the convert bench's.
tran 10p 40n 20n
meas tran idd avg i(vdd) from=20n to=40n
meas tran vsup avg v(vdd) from=20n to=40n
meas tran if_hl avg v(if_p) from=20n to=40n
meas tran tank_hl avg v(xdut.out_p) from=20n to=40n
let power_pd_hl_mw = -idd*vsup*1000
print power_pd_hl_mw vsup if_hl tank_hl
set power_hl = "$&power_pd_hl_mw"

* Mode pins as in low-power mode
alterparam hl_level=0
reset
tran 10p 40n 20n
meas tran idd avg i(vdd) from=20n to=40n
meas tran vsup avg v(vdd) from=20n to=40n
meas tran if_lp avg v(if_p) from=20n to=40n
meas tran tank_lp avg v(xdut.out_p) from=20n to=40n
let power_pd_lp_mw = -idd*vsup*1000
let power_pd_hl_mw = $power_hl
let power_pd_mw = max(power_pd_hl_mw, power_pd_lp_mw)
print power_pd_lp_mw if_lp tank_lp power_pd_mw
.endc
.end
