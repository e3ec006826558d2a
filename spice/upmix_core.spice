* Gerbera-Upmix mixer core

.subckt upmix_core rfg_p rfg_n log_p log_n out_p out_n itail hl lp vdd vss

* RF pair, two halves per side for the common centroid
* 200 um a side at 30 uA/um puts gm/Id near 9 at 6 mA, so 2/gm stays small against R_deg
* 12.5 um fingers, because the kit contacts each poly gate at one end only. 25 um fingers put
* about 530 ohm a side before the pair in Magic's extraction and raised the noise estimate by 0.9 dB.
xm1a dp rfg_p sp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9
xm1b dp rfg_p sp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9
xm2a dn rfg_n sn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9
xm2b dn rfg_n sn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9

* Local reference at the centre of the sink row, on the sinks' source bus
* One 10 um finger at the row's length and density takes the delivered 0.1 mA, so each mirror
* is closed where its current returns and a ground drop under the row moves both sides alike.
xmref xd itail vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Drain-voltage replica above the reference finger
* A diode alone runs its drain 0.3 to 0.45 V above the sink drains, which left the tail 3.4% low
* at tt and 5.2% at the slow corners. Two halves gated by the RF gates hold xd one RF-pair source
* voltage down, less the lower density's Vgs. The sink drains sit about 0.1 V higher in low-power
* mode, and 5 um a half splits the error between the modes: within 1.8% on the capacitance-only
* extraction and 2.7% with wire resistance. Their currents sum, so the RF signal cancels at xd
* to first order.
xmcp itail rfg_p xd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcn itail rfg_n xd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Split tail sinks, base fingers
* 2 mA at the 10 uA/um reference density, which keeps Vdsat near 0.17 V; L 0.5 for matching
* 50 um fingers give each side an even count, so two mirror-image halves of one row hold both sides
xmsp sp itail vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=4 ad=29 as=29 pd=201.2 ps=201.2
xmsn sn itail vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=4 ad=29 as=29 pd=201.2 ps=201.2

* High-linearity fingers with their drain switches
* 4 mA more per side; the switch drops about 30 mV at 1.3 V of gate drive
xmhp fp itail vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=8 ad=58 as=58 pd=402.3 ps=402.3
xmhn fn itail vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=8 ad=58 as=58 pd=402.3 ps=402.3

* Dummy fingers at both ends of each half of the sink row, off with gate and source on vss
* Each shares the drain strip of an end finger, so no active finger sits on a diffusion edge.
* The left half ends on xmhp and the right half on xmhn, so fp and fn carry two each and see
* the same overlap and junction capacitance, which an unbalanced pair turns into LO at the IF.
* w 50 and l 0.5 are the row's own finger, so an end finger sees the diffusion of a neighbour.
xdum1 fp vss vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=1 ad=7.25 as=14.5 pd=50.29 ps=100.58
xdum2 fp vss vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=1 ad=7.25 as=14.5 pd=50.29 ps=100.58
xdum3 fn vss vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=1 ad=7.25 as=14.5 pd=50.29 ps=100.58
xdum4 fn vss vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=1 ad=7.25 as=14.5 pd=50.29 ps=100.58

xmwp sp hl fp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=4 ad=23.2 as=34.8 pd=161.2 ps=241.7
xmwn sn hl fn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=4 ad=23.2 as=34.8 pd=161.2 ps=241.7

* Degeneration between the sink drains
* Each segment is two 5.73 um strips in parallel, because the head resistance of one strip is 59 ohm
* Outer segments near 64 ohm, middle near 56 ohm, about 183 ohm in all
* 183 rather than 200 ohm brings the noise estimate under 18 dB at ss_hot for about 0.8 dB of IIP3.
xra1 sp da vss sky130_fd_pr__res_high_po w=5.73 l=0.96
xra2 sp da vss sky130_fd_pr__res_high_po w=5.73 l=0.96
xrb1 da db vss sky130_fd_pr__res_high_po w=5.73 l=0.68
xrb2 da db vss sky130_fd_pr__res_high_po w=5.73 l=0.68
xrc1 db sn vss sky130_fd_pr__res_high_po w=5.73 l=0.96
xrc2 db sn vss sky130_fd_pr__res_high_po w=5.73 l=0.96

* Low-power shunt across the middle segment
* About 8 ohm on at 1.3 V of gate drive, small against the 56 ohm it shorts
* Three fingers, so that the shunt is its own image with da and db exchanged
xmlp da lp db vss sky130_fd_pr__nfet_01v8 w=81 l=0.15 nf=3 ad=15.66 as=15.66 pd=109.16 ps=109.16

* LO quad in two isolated p-wells, bodies on the common sources
* vdd reaches only the deep n-wells, so the well junctions come from the extraction
* 100 um per switch holds 3 mA at balance near the replica's density of 30 uA/um
* 12.5 um fingers, because one-ended 25 um poly gates put about 1 kohm before each switch and cost 6.4 dB
xq1 out_p log_p dp dp sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9
xq2 out_n log_n dp dp sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9
xq3 out_p log_n dn dn sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9
xq4 out_n log_p dn dn sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=14.5 as=18.1 pd=102.3 ps=127.9

.ends upmix_core
