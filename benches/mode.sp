* Gerbera-Upmix tail settling after a mode-pin edge
.include fixture.sp

* Blocks wired as in the top, with the reference current to the core read on its way
* The local diode's current returns through vss_core with the tail, so it is taken off.
xbias iref rf_p rf_n lo_p lo_n rfg_p rfg_n log_p log_n itail_bias ifol vdd 0 upmix_bias
vitail itail_bias itail 0
xchan rfg_p rfg_n log_p log_n out_p out_n if_p if_n itail ifol hl lp vdd 0 vss_core upmix_channel
xcoil out_p out_n vdd upmix_coil
xwell if_p if_n vdd upmix_well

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
