* Core fragment whose n side of the RF pair is missing
.subckt upmix_core rfg_p rfg_n log_p log_n out_p out_n ntail hl lp vdd vss
X0 sp rfg_p dp vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12.5 l=0.15
X1 sn rfg_n sp vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12.5 l=0.15
.ends
