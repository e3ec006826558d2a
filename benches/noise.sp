* Gerbera-Upmix DSB noise figure, switches frozen
.include ../spice/upmix.spice

* Supply and reference
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref_src 100u
rref refsup iref_src 200k
vref iref_src iref 0

* RF source, 100 ohm, driven from one side
vin src_p 0 dc 0 ac 1
rrfp src_p rf_p 50
rrfn 0 rf_n 50

* LO pins idle through the source resistance
rlop lo_p 0 50
rlon lo_n 0 50

* High-linearity mode
vhl hl_src 0 {vdd}
vlp lp_src 0 0
rhl hl_src hl 1k
rlp lp_src lp 1k

* Quad frozen by a DC offset behind the feed resistors
* The lo_p switches carry the whole tail and the lo_n switches are off
voffp log_bp log_p -0.3
voffn log_bn log_n 0.7

* Leaf blocks
xbias iref rf_p rf_n lo_p lo_n rfg_p rfg_n log_bp log_bn ntail nfol vdd 0 upmix_bias
xcore rfg_p rfg_n log_p log_n out_p out_n ntail hl lp 0 upmix_core
xload out_p out_n vdd upmix_load
xfol out_p out_n if_p if_n nfol hl vdd 0 upmix_follower

* Next filter input
rif if_p if_n 2k
cifp if_p 0 0.25p
cifn if_n 0 0.25p

.control
noise v(if_p, if_n) vin lin 1 1.9e9 1.9e9
setplot noise1

* Frozen noise figure against 100 ohm at 290 K, plus 0.9 dB for harmonic folding
let nf_frozen_db = 10*log10(inoise_spectrum^2 / (4*1.380649e-23*290*100))
let nf_dsb_db = nf_frozen_db + 0.9
print nf_frozen_db nf_dsb_db
.endc
.end
