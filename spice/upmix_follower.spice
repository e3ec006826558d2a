* Gerbera-Upmix IF followers

.subckt upmix_follower out_p out_n if_p if_n ifol hl vdd vss

* Source followers, bodies on their sources in isolated p-wells
* gm near 40 mS at 4 mA against 0.25 pF (335 ohm at 1.9 GHz) keeps the gain near 0.9
* and the load's capacitive current well below the bias, which sets IIP3 in high-linearity mode
* 10 um fingers, because the kit contacts each short-channel gate at one end only
xmfp vdd out_p if_p if_p sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmfn vdd out_n if_n if_n sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Local reference diode at the centre of the sink row
* One 10 um finger at the row's length and density takes the delivered 0.1 mA
xmref ifol ifol vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Base sinks, 1.6 mA at the reference density
* 40 um fingers, because every finger is a device in the extraction
xmsp if_p ifol vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=4 ad=23.2 as=34.8 pd=161.2 ps=241.7
xmsn if_n ifol vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=4 ad=23.2 as=34.8 pd=161.2 ps=241.7

* High-linearity fingers, 2.4 mA more, switched in their drains
xmhp fp ifol vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=6 ad=34.8 as=46.4 pd=241.7 ps=322.3
xmhn fn ifol vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=6 ad=34.8 as=46.4 pd=241.7 ps=322.3

* Finger switches
* The switch drops about 130 mV, because its gate sees only 1 V above the IF level and its body is on vss.
* The finger sink still keeps at least 0.33 V of margin, and a wider switch hangs more junction capacitance on the IF.
xmwp if_p hl fp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
xmwn if_n hl fn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3

.ends upmix_follower
