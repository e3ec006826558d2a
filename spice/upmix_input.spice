* Gerbera-Upmix input network: RF and LO coupling capacitors and gate feed resistors

.subckt upmix_input rf_p rf_n lo_p lo_n rfb lob rfg_p rfg_n log_p log_n vss

* RF feed resistors and coupling
* 5 kohm a side from the shared divider node keeps the input above 1 kohm differential.
* 4 pF keeps the coupling time near 20 ns and divides about 0.5 dB against the RF pair's input.
* A 12.8 pF trial gained 0.4 dB but cost 1.8 dB of high-linearity IIP3 at tt.
* Each capacitor's top plate (first terminal) is on the pin, so that its bottom plate's capacitance to
* the substrate, 41 fF in the extraction, hangs on the gate behind 4 pF (under 0.1 dB) and not on the input's impedance.
xrfp rfb rfg_p vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrfn rfb rfg_n vss sky130_fd_pr__res_high_po w=1.41 l=20.5
* The kit's MIM generator stops at 30 um a side, so each 4 pF is three parallel 22.5 x 30 um
* units, 2025 um^2 in all as the 45 um square was.
xcrp1 rf_p rfg_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=30
xcrp2 rf_p rfg_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=30
xcrp3 rf_p rfg_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=30
xcrn1 rf_n rfg_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=30
xcrn2 rf_n rfg_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=30
xcrn3 rf_n rfg_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=30

* LO feed resistors and coupling
* 2 kohm and 2 pF give a 4 ns time constant; 2 pF is 41 ohm at 1.95 GHz. Top plates on the pins, as above.
xrlp lob log_p vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrln lob log_n vss sky130_fd_pr__res_high_po w=1.41 l=7.47
* Each 2 pF is three parallel 11.02 x 30 um units, 991.8 um^2 against the 31.5 um square's 992.25,
* so that the LO column stands as tall as the RF one.
xclp1 lo_p log_p sky130_fd_pr__cap_mim_m3_1 w=11.02 l=30
xclp2 lo_p log_p sky130_fd_pr__cap_mim_m3_1 w=11.02 l=30
xclp3 lo_p log_p sky130_fd_pr__cap_mim_m3_1 w=11.02 l=30
xcln1 lo_n log_n sky130_fd_pr__cap_mim_m3_1 w=11.02 l=30
xcln2 lo_n log_n sky130_fd_pr__cap_mim_m3_1 w=11.02 l=30
xcln3 lo_n log_n sky130_fd_pr__cap_mim_m3_1 w=11.02 l=30

.ends upmix_input
