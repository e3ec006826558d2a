* Gerbera-Upmix testbench fixture
.include ../spice/upmix.spice

* Supply and reference
* The reference has its own supply so that its power is not counted, and 200 kohm of output resistance
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref_src 100u
rref refsup iref_src 200k
vref iref_src iref 0

* LO source, 100 ohm differential
vlop lsrc_p 0 dc 0 sin(0 {sqrt(8*100*1e-3*10**(lo_dbm/10))/2} {f_lo})
vlon lsrc_n 0 dc 0 sin(0 {-sqrt(8*100*1e-3*10**(lo_dbm/10))/2} {f_lo})
rlop lsrc_p lo_p 50
rlon lsrc_n lo_n 50

* RF source resistance, 100 ohm differential
rrfp src_p rf_p 50
rrfn src_n rf_n 50

* Mode and power-down pins through 1 kohm
rhl hl_src hl 1k
rlp lp_src lp 1k
rpd pd_src pd 1k

* Next filter input, 2 kohm floating and 0.25 pF a side
rif if_p if_n 2k
cifp if_p load_p 0.25p
cifn if_n load_n 0.25p

* Tail current return
vcore vss_core 0 0
