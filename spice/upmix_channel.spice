* Gerbera-Upmix signal channel

.subckt upmix_channel rfg_p rfg_n log_p log_n out_p out_n if_p if_n itail ifol hl lp vdd vss vss_core

xcore rfg_p rfg_n log_p log_n out_p out_n itail hl lp vdd vss_core upmix_core
xload out_p out_n vdd vss upmix_load
xfol out_p out_n if_p if_n ifol hl vdd vss upmix_follower

* Estimated wire loads
* Gate and tank nets run about 100 um between blocks, near 0.2 fF/um on metal 2
cw_rfg_p rfg_p vss 20f
cw_rfg_n rfg_n vss 20f
cw_log_p log_p vss 20f
cw_log_n log_n vss 20f
cw_out_p out_p vss 30f
cw_out_n out_n vss 30f
cw_itail itail vss 20f
cw_ifol ifol vss 20f
cw_if_p if_p vss 20f
cw_if_n if_n vss 20f

.ends upmix_channel
