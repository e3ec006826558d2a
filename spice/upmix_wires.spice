* Gerbera-Upmix estimated wire loads between the blocks
* For decks that wire the leaf blocks themselves (the model's block runs, the tail and noise
* benches). The drawn macro carries its own wiring, so upmix_ip holds none of these.
* Gate and tank nets run about 100 um between blocks, near 0.2 fF/um on metal 2

.subckt upmix_wires rfg_p rfg_n log_p log_n out_p out_n itail ifol if_p if_n vss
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
.ends upmix_wires
