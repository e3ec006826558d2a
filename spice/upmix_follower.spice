* Gerbera-Upmix IF followers

.subckt upmix_follower out_p out_n if_p if_n ifol hl vdd vss

* Source followers, bodies on their sources in isolated p-wells
* gm near 40 mS at 4 mA against 0.25 pF (335 ohm at 1.9 GHz) keeps the gain near 0.9
* and the load's capacitive current well below the bias, which sets IIP3 in high-linearity mode
* 10 um fingers, because the kit contacts each short-channel gate at one end only
* Sources on both outer strips, which leaves vdd on five inner drain strips of 0.33 um
xmfp vdd out_p if_p if_p sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.9
xmfn vdd out_n if_n if_n sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.9

* Local reference diode at the centre of the sink row
* One 10 um finger at the row's length and density takes the delivered 0.1 mA
xmref ifol ifol vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Base sinks, 1.6 mA at the reference density
* 40 um fingers, because every finger is a device in the extraction
* One shared inner drain strip in each half of the row, and half of a shared source strip a finger
xmsp if_p ifol vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=4 ad=23.2 as=23.2 pd=161.2 ps=161.2
xmsn if_n ifol vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=4 ad=23.2 as=23.2 pd=161.2 ps=161.2

* High-linearity fingers, 2.4 mA more, switched in their drains
* One end drain strip and one shared inner drain strip in each half of the row
xmhp fp ifol vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=6 ad=46.4 as=34.8 pd=322.3 ps=241.7
xmhn fn ifol vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=6 ad=46.4 as=34.8 pd=322.3 ps=241.7

* Finger switches
* The switch drops about 130 mV, because its gate sees only 1 V above the IF level and its body is on vss.
* The finger sink still keeps at least 0.33 V of margin, and a wider switch hangs more junction capacitance on the IF.
* Two 30 um fingers around one drain strip, the least drain junction that 60 um can have
xmwp if_p hl fp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=2 ad=9.9 as=18.6 pd=60.7 ps=121.2
xmwn if_n hl fn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=2 ad=9.9 as=18.6 pd=60.7 ps=121.2

.ends upmix_follower
