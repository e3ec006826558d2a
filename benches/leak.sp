* Gerbera-Upmix LO leakage at the IF output
.include harness.sp

.param rf_dbm=-10 lo_dbm=0 f_rf=50e6 f_lo=1.95e9
.param a_rf={sqrt(8*100*1e-3*10**(rf_dbm/10))/2}

* RF tone
vrfp src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrfn src_n 0 dc 0 sin(0 {-a_rf} {f_rf})

* High-linearity mode
vhl hl_src 0 {vdd}
vlp lp_src 0 0
vpd pd_src 0 0

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
set wr_singlescale
set wr_vecnames
option interp
save v(if_p) v(if_n)

* 8 ps moves the LO residue by 0.14 dB at tt, so the step stays at 6.25 ps.
tran 6.25p 220n 200n
linearize v(if_p) v(if_n)
wrdata leak.dat v(if_p) v(if_n)
.endc
.end
