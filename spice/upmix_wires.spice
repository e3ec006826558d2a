* Gerbera-Upmix leaf blocks wired as in the macro

* Wire loads between the blocks
* Each load is the drawn macro's capacitance on that net less the leaves' own, from `signoff extract`
* of the macro and of each leaf on the tree that first assembled the macro (dffb5de), summed over
* every coupling and returned to ground. rfg_n is the heavier gate net because its strap crosses
* both LO straps.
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

* Leaves, wire loads, coils and well junctions as the top connects them
* The input network's gate outputs (rfi, loi) are ports apart from the core's gates (rfg, log), so
* that a deck can join them, drive the gates or put an offset between them.
.subckt upmix_leaves rf_p rf_n lo_p lo_n rfi_p rfi_n rfg_p rfg_n loi_p loi_n log_p log_n
+ out_p out_n if_p if_n iref hl lp pd vdd vss vss_core
xbias iref rfb lob itail ifol pd vdd vss upmix_bias
xinput rf_p rf_n lo_p lo_n rfb lob rfi_p rfi_n loi_p loi_n vss upmix_input
xcore rfg_p rfg_n log_p log_n out_p out_n itail hl lp vdd vss_core upmix_core
xload out_p out_n vdd vss upmix_load
xfol out_p out_n if_p if_n ifol hl vdd vss upmix_follower
xwires rfg_p rfg_n log_p log_n out_p out_n itail ifol if_p if_n vss upmix_wires
xcoil out_p out_n vdd upmix_coil
xwell if_p if_n vdd upmix_well
.ends upmix_leaves
