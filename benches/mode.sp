* Gerbera-Upmix tail settling after a mode-pin or power-down edge
.include harness.sp

* LO static: the source sits at zero and the quad at its bias
.param lo_dbm=-300 f_lo=1.95e9

* RF idle
vrfp src_p 0 0
vrfn src_n 0 0

* Edges, 1 ns each, 300 ns apart, but 500 ns into power-down and 200 ns for the pin changes inside it:
*   50 ns    pd falls, wake into high-linearity mode
*   350 ns   high-linearity to low-power mode
*   650 ns   low-power to high-linearity mode
*   950 ns   pd rises, power-down from high-linearity mode
*   1450 ns  hl falls, and at 1500 ns lp rises, both inside power-down, one pin at a time
*   1650 ns  pd falls, wake into low-power mode
vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 51n 0 950n 0 951n {vdd} 1650n {vdd} 1651n 0)
vhl hl_src 0 pwl(0 {vdd} 350n {vdd} 351n 0 650n 0 651n {vdd} 1450n {vdd} 1451n 0)
vlp lp_src 0 pwl(0 0 350n 0 351n {vdd} 650n {vdd} 651n 0 1500n 0 1501n {vdd})

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
save i(vcore)
tran 0.1n 1950n

* Tail as the vss_core pin carries it, with the local reference finger's current
* The drawn macro has no place to read that finger apart, so each band is 1% of the pin's final
* current less 0.11 mA, the most the finger is delivered at any corner, which keeps the bands
* no wider than 1% of the tail alone.
let tail = i(vcore)
let finger = 0.11e-3

* Final currents from the last 50 ns before each next edge
meas tran tail_wake_hl avg tail from=300n to=350n
meas tran tail_lp avg tail from=600n to=650n
meas tran tail_hl avg tail from=900n to=950n
meas tran tail_wake_lp avg tail from=1900n to=1950n

* Last exit from the 1% band after each edge into a working state
let error_wake_hl = abs(tail - tail_wake_hl) / (tail_wake_hl - finger)
let error_lp = abs(tail - tail_lp) / (tail_lp - finger)
let error_hl = abs(tail - tail_hl) / (tail_hl - finger)
let error_wake_lp = abs(tail - tail_wake_lp) / (tail_wake_lp - finger)
meas tran leave_wake_hl when error_wake_hl=0.01 cross=last from=50n to=350n
meas tran leave_lp when error_lp=0.01 cross=last from=350n to=650n
meas tran leave_hl when error_hl=0.01 cross=last from=650n to=950n
meas tran leave_wake_lp when error_wake_lp=0.01 cross=last from=1650n to=1950n
let settle_wake_hl_ns = (leave_wake_hl - 50n) * 1e9
let settle_fall_ns = (leave_lp - 350n) * 1e9
let settle_rise_ns = (leave_hl - 650n) * 1e9
let settle_wake_lp_ns = (leave_wake_lp - 1650n) * 1e9
let settle_ns = max(max(settle_wake_hl_ns, settle_wake_lp_ns), max(settle_fall_ns, settle_rise_ns))

* Cross-check each mode's two final readings
* A window shorter than a slow edge would read that edge against its own unsettled end, so each
* mode's two readings must agree within 1%, or the figure is set past the limit.
let apart_hl = abs(tail_wake_hl - tail_hl) / tail_hl
let apart_lp = abs(tail_wake_lp - tail_lp) / tail_lp
if apart_hl > 0.01
  let settle_ns = 1000
end
if apart_lp > 0.01
  let settle_ns = 1000
end
print settle_wake_hl_ns settle_fall_ns settle_rise_ns settle_wake_lp_ns apart_hl apart_lp settle_ns

* Edge into power-down: last exit from below 1% of the prior tail within 500 ns. The last 50 ns
* must be below 1%, or the window holds no final fall and the figure is set past the limit.
let residue = abs(tail) / (tail_hl - finger)
meas tran leave_pd when residue=0.01 cross=last from=950n to=1450n
meas tran residue_end max residue from=1400n to=1450n
let pd_settle_ns = (leave_pd - 950n) * 1e9
if residue_end >= 0.01
  let pd_settle_ns = 1000
end

* Tail in power-down after the mode pins have changed, against the prior high-linearity tail
meas tran residue_pins max residue from=1600n to=1650n
print residue_end residue_pins pd_settle_ns
.endc
.end
