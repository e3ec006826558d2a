* Gerbera-Upmix IF followers

.subckt upmix_follower out_p out_n if_p if_n nfol hl vdd vss

* Source followers, bodies on their sources in isolated p-wells
* gm near 40 mS at 4 mA against 0.25 pF (335 ohm at 1.9 GHz) keeps the gain near 0.9
* and the load's capacitive current well below the bias, which sets IIP3 in high-linearity mode
xmfp vdd out_p if_p if_p sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmfn vdd out_n if_n if_n sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Base sinks, 1.6 mA at the reference density
xmsp if_p nfol vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xmsn if_n nfol vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* High-linearity fingers, 2.4 mA more, switched in their drains
* The switch drops about 130 mV, because its gate sees only 1 V above the IF level and its body is on vss.
* The finger sink still keeps at least 0.33 V of margin, and a wider switch hangs more junction capacitance on the IF.
xmhp fp nfol vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247.0 ps=267.5
xmhn fn nfol vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247.0 ps=267.5
xmwp if_p hl fp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
xmwn if_n hl fn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3

* Junction of an isolated p-well to its deep n-well
* The kit's pw2dn card, with its corner variables, less its 9e-10 ohm series resistance,
* which stalls ngspice's transient at the first LO edge
.model pw2dn d level=3 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ js=1.4693e-29 jsw=7.41e-24 n=1.0791 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675

* Follower p-wells on their deep n-well
* Planned well 9 by 14 um for ten 10 um fingers, about 45 fF on each IF node at 0.8 V reverse
dwp if_p vdd pw2dn area=126 pj=46
dwn if_n vdd pw2dn area=126 pj=46

.ends upmix_follower
