* Gerbera-Upmix tail settling after a mode-pin edge
.include probed.sp

* LO static: the source sits at zero and the quad at its bias
.param lo_dbm=-300 f_lo=1.95e9

* RF idle
vrfp src_p 0 0
vrfn src_n 0 0

* Mode pins, high-linearity to low-power at 50 ns and back at 350 ns, 1 ns edges
vhl hl_src 0 pwl(0 {vdd} 50n {vdd} 51n 0 350n 0 351n {vdd})
vlp lp_src 0 pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
save i(vcore) i(vitail)
tran 0.1n 650n

* Tail without the local diode's current, which also returns through vss_core
let tail = i(vcore) - i(vitail)

* Final currents from the last 50 ns before each next edge
meas tran tail_lp avg tail from=300n to=350n
meas tran tail_hl avg tail from=600n to=650n

* Last exit from the 1% band after each edge
let error_lp = abs(tail - tail_lp) / tail_lp
let error_hl = abs(tail - tail_hl) / tail_hl
meas tran leave_lp when error_lp=0.01 cross=last from=50n to=350n
meas tran leave_hl when error_hl=0.01 cross=last from=350n to=650n
let settle_fall_ns = (leave_lp - 50n) * 1e9
let settle_rise_ns = (leave_hl - 350n) * 1e9
let settle_ns = max(settle_fall_ns, settle_rise_ns)
print settle_fall_ns settle_rise_ns settle_ns
.endc
.end
