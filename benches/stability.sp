* Gerbera-Upmix follower and tank ringing after a load kick
.include harness.sp

* LO static: the source sits at zero and the quad at its bias
.param lo_dbm=-300 f_lo=1.95e9 hl_level=1

* RF idle
vrfp src_p 0 0
vrfn src_n 0 0

* Mode pins
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {(1-hl_level)*vdd}
vpd pd_src 0 0

* Kicks through the load capacitors, 50 ps edges
* Opposite directions at 20 ns, both up together at 45 ns
vloadp load_p 0 pwl(0 0 20n 0 20.05n 0.1 45n 0.1 45.05n 0.2)
vloadn load_n 0 pwl(0 0 20n 0 20.05n -0.1 45n -0.1 45.05n 0)

.control
set wr_singlescale
set wr_vecnames
option interp
save v(if_p) v(if_n)

* High-linearity mode
tran 5p 70n 15n
linearize v(if_p) v(if_n)
wrdata stability_hl.dat v(if_p) v(if_n)

* Low-power mode
alterparam hl_level=0
reset
tran 5p 70n 15n
linearize v(if_p) v(if_n)
wrdata stability_lp.dat v(if_p) v(if_n)
.endc
.end
