* Gerbera-Upmix operating-point margins
.include harness.sp

* LO static puts every switch at its crossover point
.param lo_dbm=-300 f_lo=1.95e9 hl_level=1

* RF idle
vrfp src_p 0 0
vrfn src_n 0 0

* Mode pins
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {(1-hl_level)*vdd}

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
op

* Saturation margins, drain-source voltage over saturation voltage
let sink_margin_v = @m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let finger_margin_v = @m.xdut.xcore.xmhp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmhp.msky130_fd_pr__nfet_01v8[vdsat]
let rf_margin_v = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin_v = @m.xdut.xcore.xq1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xq1.msky130_fd_pr__nfet_01v8[vdsat]
let follower_sink_margin_v = @m.xdut.xfol.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xfol.xmsp.msky130_fd_pr__nfet_01v8[vdsat]

* Node voltages against the headroom table
let sink_drain_v = v(xdut.xcore.sp)
let rf_gate_v = v(xdut.rfg_p)
let rf_drain_v = v(xdut.xcore.dp)
let lo_gate_v = v(xdut.log_p)
let tank_v = v(xdut.out_p)
print sink_margin_v finger_margin_v rf_margin_v switch_margin_v follower_sink_margin_v
print sink_drain_v rf_gate_v rf_drain_v lo_gate_v tank_v
.endc
.end
