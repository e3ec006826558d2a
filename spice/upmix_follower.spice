* Gerbera-Upmix IF followers

.subckt upmix_follower out_p out_n if_p if_n nfol hl vdd vss

* Source followers
* gm near 30 mS at 2.5 mA against 0.25 pF (335 ohm at 1.9 GHz) keeps the gain near 0.8
xmfp vdd out_p if_p if_p sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmfn vdd out_n if_n if_n sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Base sinks, 1.6 mA at the reference density
xmsp if_p nfol vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
xmsn if_n nfol vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* High-linearity fingers, 1 mA more, switched in their drains
xmhp fp nfol vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmhn fn nfol vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmwp if_p hl fp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmwn if_n hl fn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

.ends upmix_follower
