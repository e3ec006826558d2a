* Gerbera-Upmix tail current against its delivered reference
.include probed.sp

* LO static: the source sits at zero and the quad at its bias
.param lo_dbm=-300 f_lo=1.95e9 hl_level=1

* RF idle
vrfp src_p 0 0
vrfn src_n 0 0

* Mode pins
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {(1-hl_level)*vdd}
vpd pd_src 0 0

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
save i(vcore) i(vitail)

* High-linearity mode
* Currents from a short transient, not an operating point: a failed operating point goes on
* silently as a transient one
tran 0.1n 30n
meas tran core_hl avg i(vcore) from=20n to=30n
meas tran ref_hl avg i(vitail) from=20n to=30n
* Sinks of 1200 um against the local diode's 10 um
let tail_ratio_hl = (core_hl - ref_hl) / (ref_hl * 120)
print ref_hl tail_ratio_hl
set ratio_hl = "$&tail_ratio_hl"

* Low-power mode
alterparam hl_level=0
reset
tran 0.1n 30n
meas tran core_lp avg i(vcore) from=20n to=30n
meas tran ref_lp avg i(vitail) from=20n to=30n
* Base sinks of 400 um against the local diode's 10 um
let tail_ratio_lp = (core_lp - ref_lp) / (ref_lp * 40)

print ref_lp tail_ratio_lp

* Worse mode
let tail_ratio_hl = $ratio_hl
let tail_error_pct = 100 * max(abs(tail_ratio_hl - 1), abs(tail_ratio_lp - 1))
print tail_error_pct
.endc
.end
