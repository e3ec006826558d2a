* Gerbera-Upmix tuned load

.subckt upmix_load out_p out_n vdd vss

* De-Q shunt
* 600 ohm a side brings R_p near 310 ohm, a loaded Q near 3.6
* The bodies are on vss because the poly lies over the p substrate, which each shunt's
* guard ring taps to vss. An n-well under them would add its junction to vdd for no gain.
xrqp vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrqn vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* Tank capacitors, one a side to vdd
* 18.65 um a side resonates the 7 nH coil at 1.90 GHz with the whole macro drawn, read at tt through
* the frozen quad (noise bench, tank_peak_ghz) with the leaves extracted and the macro's own wiring as
* wire loads. Magic also counts about 31 fF a side of metal 4 over metal 3 under the top plate, which
* the plate shields on silicon, so the tank will sit near 1.93 GHz there.
* Single-ended so that the common mode also resonates near 1.9 GHz. A differential capacitor
* left the common mode near 5 GHz, where the followers' negative input resistance made it oscillate.
xctp out_p vdd sky130_fd_pr__cap_mim_m3_1 w=18.65 l=18.65
xctn out_n vdd sky130_fd_pr__cap_mim_m3_1 w=18.65 l=18.65

.ends upmix_load
