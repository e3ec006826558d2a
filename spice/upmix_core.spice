* Gerbera-Upmix mixer core

.subckt upmix_core rfg_p rfg_n log_p log_n out_p out_n ntail hl lp vss

* RF pair, two halves per side for the common centroid
* 200 um a side at 30 uA/um puts gm/Id near 9 at 6 mA, so 2/gm stays small against R_deg
xm1a dp rfg_p sp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xm1b dp rfg_p sp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xm2a dn rfg_n sn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xm2b dn rfg_n sn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Split tail sinks, base fingers
* 2 mA at the 10 uA/um reference density, which keeps Vdsat near 0.17 V; L 0.5 for matching
xmsp sp ntail vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xmsn sn ntail vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* High-linearity fingers with their drain switches
* 4 mA more per side; the switch drops about 30 mV at 1.3 V of gate drive
xmhp fp ntail vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xmhn fn ntail vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xmwp sp hl fp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xmwn sn hl fn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* Degeneration between the sink drains
* Each segment is two 5.73 um strips in parallel, because the head resistance of one strip is 59 ohm
* Outer segments near 70 ohm, middle near 60 ohm, about 200 ohm in all
xra1 sp da vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xra2 sp da vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xrb1 da db vss sky130_fd_pr__res_high_po w=5.73 l=0.85
xrb2 da db vss sky130_fd_pr__res_high_po w=5.73 l=0.85
xrc1 db sn vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xrc2 db sn vss sky130_fd_pr__res_high_po w=5.73 l=1.2

* Low-power shunt across the middle segment
* About 8 ohm on at 1.3 V of gate drive, small against the 60 ohm it shorts
xmlp da lp db vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* LO quad in two isolated p-wells, bodies on the common sources
* 100 um per switch holds 3 mA at balance near the replica's density of 30 uA/um
xq1 out_p log_p dp dp sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xq2 out_n log_n dp dp sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xq3 out_p log_n dn dn sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xq4 out_n log_p dn dn sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

.ends upmix_core
