* Gerbera-Upmix wire loads between the blocks
* For decks that wire the leaf blocks themselves (the model's block runs, the tail and noise
* benches). Each load is the drawn macro's capacitance on that net less the leaves' own, from
* `signoff extract` of the macro and of each leaf at commit time, summed over every coupling
* and returned to ground. rfg_n is the heavier gate net because its strap crosses both LO straps.

.subckt upmix_wires rfg_p rfg_n log_p log_n out_p out_n itail ifol if_p if_n vss
cw_rfg_p rfg_p vss 10f
cw_rfg_n rfg_n vss 18f
cw_log_p log_p vss 7f
cw_log_n log_n vss 5f
cw_out_p out_p vss 16f
cw_out_n out_n vss 14f
cw_itail itail vss 8f
cw_ifol ifol vss 13f
cw_if_p if_p vss 2f
cw_if_n if_n vss 1f
.ends upmix_wires
