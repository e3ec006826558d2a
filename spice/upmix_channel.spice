* Gerbera-Upmix signal channel: input network, core, tuned load and IF followers

.subckt upmix_channel rf_p rf_n lo_p lo_n rfb lob out_p out_n if_p if_n itail ifol hl lp vdd vss vss_core

xinput rf_p rf_n lo_p lo_n rfb lob rfg_p rfg_n log_p log_n vss upmix_input
xcore rfg_p rfg_n log_p log_n out_p out_n itail hl lp vdd vss_core upmix_core
xload out_p out_n vdd vss upmix_load
xfol out_p out_n if_p if_n ifol hl vdd vss upmix_follower

.ends upmix_channel
