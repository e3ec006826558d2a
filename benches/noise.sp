* Gerbera-Upmix DSB noise figure
.include fixture.sp

.param rf_dbm=-20 lo_dbm=0 f_rf=50e6 f_lo=1.95e9
.param a_rf={sqrt(8*100*1e-3*10**(rf_dbm/10))/2}

* RF tone, with the noise input on the p side
vrfp src_p 0 dc 0 ac 1 sin(0 {a_rf} {f_rf})
vrfn src_n 0 dc 0 sin(0 {-a_rf} {f_rf})

* High-linearity mode
vhl hl_src 0 {vdd}
vlp lp_src 0 0
vpd pd_src 0 0

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

* Quad frozen by a DC offset in the LO gate lines, after the input network
* The lo_p switches carry the whole tail and the lo_n switches are off.
* The transient sets both offsets to zero.
.param freeze_p=-0.3 freeze_n=0.7
voffp log_ip log_p {freeze_p}
voffn log_in log_n {freeze_n}

* Leaves wired as in the macro, with the offsets between the input network and the LO gates
xleaves rf_p rf_n lo_p lo_n rfg_p rfg_n rfg_p rfg_n log_ip log_in log_p log_n out_p out_n if_p if_n
+ iref hl lp pd vdd 0 vss_core upmix_leaves

.control
set wr_singlescale
set wr_vecnames
option interp

* Frozen output noise at the IF
noise v(if_p, if_n) vrfp lin 1 1.9e9 1.9e9
setplot noise1
let s_out = onoise_spectrum^2
wrdata noise_density.dat s_out

* Tank centre through the frozen quad
ac lin 401 1.5e9 2.5e9
let tank = vm(if_p, if_n)
meas ac tank_peak max tank
meas ac tank_peak_hz when tank=tank_peak*0.9999 rise=1
let tank_peak_ghz = tank_peak_hz / 1e9
print tank_peak_ghz

* Conversion gain with the quad switching
alterparam freeze_p=0
alterparam freeze_n=0
reset
save v(src_p) v(src_n) v(if_p) v(if_n)
tran 10p 60n 40n
linearize v(src_p) v(src_n) v(if_p) v(if_n)
wrdata noise_gain.dat v(src_p) v(src_n) v(if_p) v(if_n)
.endc
.end
