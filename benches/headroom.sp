* Gerbera-Upmix operating-point headroom
.include macro.sp

* LO static puts every switch at its crossover point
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
op

* Drain-source voltages
let sink_vds_v = v(xip.xchan.xcore.sp) - v(vss_core)
let finger_vds_v = v(xip.xchan.xcore.fp) - v(vss_core)
let rf_vds_v = v(xip.xchan.xcore.dp) - v(xip.xchan.xcore.sp)
let switch_vds_v = v(out_p) - v(xip.xchan.xcore.dp)
let follower_sink_vds_v = v(if_p)
let reference_vsd_v = v(xip.xbias.phead) - v(xip.itail)
let reference_out_vds_v = v(xip.xbias.pgate)
let head_drop_v = v(vdd) - v(xip.xbias.phead)

* Node voltages against the headroom table
let sink_drain_v = v(xip.xchan.xcore.sp)
let rf_gate_v = v(xip.xchan.rfg_p)
let rf_drain_v = v(xip.xchan.xcore.dp)
let lo_gate_v = v(xip.xchan.log_p)
let tank_v = v(out_p)
print sink_vds_v finger_vds_v rf_vds_v switch_vds_v follower_sink_vds_v reference_vsd_v reference_out_vds_v head_drop_v
print sink_drain_v rf_gate_v rf_drain_v lo_gate_v tank_v
.endc
.end
