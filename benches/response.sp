* Gerbera-Upmix conversion gain across the RF band
.include harness.sp

.param rf_dbm=-20 lo_dbm=0 f_rf=50e6 f_if=1.9e9 f_lo={f_rf+f_if} hl_level=1
.param a_rf={sqrt(8*100*1e-3*10**(rf_dbm/10))/2}

* RF tone
vrfp src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrfn src_n 0 dc 0 sin(0 {-a_rf} {f_rf})

* Mode pins, high-linearity first
vhl hl_src 0 {hl_level*vdd}
vlp lp_src 0 {(1-hl_level)*vdd}
vpd pd_src 0 0

* Load capacitor returns
vloadp load_p 0 0
vloadn load_n 0 0

.control
set wr_singlescale
set wr_vecnames
option interp
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* High-linearity mode, RF 50 to 850 MHz
* The loop variable is the RF frequency in whole MHz, padded to name the record.
foreach rf 050 150 250 350 450 550 650 750 850
  alterparam f_rf={$rf}e6
  reset
  tran 10p 60n 40n
  linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
  wrdata response_hl_{$rf}.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
end

* Low-power mode, same points
alterparam hl_level=0
foreach rf 050 150 250 350 450 550 650 750 850
  alterparam f_rf={$rf}e6
  reset
  tran 10p 60n 40n
  linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
  wrdata response_lp_{$rf}.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
end
.endc
.end
