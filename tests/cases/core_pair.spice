* Core fragment with the RF pair split into fingers, some with drain and source swapped
.subckt upmix_core rfg_p rfg_n log_p log_n out_p out_n ntail hl lp vdd vss
X0 sp rfg_p dp vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12.5 l=0.15
X1 dp rfg_p sp vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12.5 l=0.15
X2 dn rfg_n sn vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12.5 l=0.15
X3 sn rfg_n dn vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12.5 l=0.15
X4 dp dp dp dp sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=0 ps=0 w=12.5 l=0.15
X5 out_p log_p dp dp sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12.5 l=0.15
X6 sp ntail vss vss sky130_fd_pr__nfet_01v8 ad=7 pd=50 as=7 ps=50 w=50 l=0.5
X7 sp da vss sky130_fd_pr__res_high_po_5p73 l=1.2
.ends
