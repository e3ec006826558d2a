* Gerbera-Upmix top level

.include upmix_ip.spice
.include upmix_coil.spice
* Leaves wired as in the macro, for the decks that drive or offset the core's gates
.include upmix_wires.spice

* The macro with its two coils, which stay lumped outside it, and the follower wells' junction excess
.subckt upmix rf_p rf_n lo_p lo_n if_p if_n iref hl lp pd vdd vss vss_core

xip rf_p rf_n lo_p lo_n out_p out_n if_p if_n iref hl lp pd vdd vss vss_core upmix_ip
xcoil out_p out_n vdd upmix_coil
xwell if_p if_n vdd upmix_well

.ends upmix

* Junction of the follower p-wells to their deep n-well
* The kit's pw2dn card, with its corner variables, less its 9e-10 ohm series resistance,
* which stalls ngspice's transient at the first LO edge
.model pw2dn d level=3 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ js=1.4693e-29 jsw=7.41e-24 n=1.0791 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675

.subckt upmix_well if_p if_n vdd

* Junction excess of the drawn follower p-wells
* Each well is 6.51 by 12.14 um (79.0 um^2, 37.3 um), which the card puts at 32.9 fF at tt with
* the IF near 0.86 V. Magic extracts only 0.12 fF/um^2 of it as a linear 9.5 fF, so the rest
* stands here as the card at 0.57 of the area with the whole perimeter, 23.5 fF at that bias.
dwp if_p vdd pw2dn area=45.05 pj=37.3
dwn if_n vdd pw2dn area=45.05 pj=37.3

.ends upmix_well
