* Gerbera-Upmix bias and gate dividers

.subckt upmix_bias iref rfb lob itail ifol pd vdd vss

* Reference diode, shared by every channel
* L 1 um, because the channel's output sits 0.2 to 0.5 V below the diode's gate
* 100 uA into 20 um
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Channel branch: nfet output, head switch, pfet diode, current outputs and power-down switches
* A second channel copies this section with its own pd, pgate, phead, itail and ifol, so that its
* power-down edge moves no node of this one but the reference diode's gate.
* nfet output, 50 uA out of 10 um at the diode's length
xmout pgate iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Head switch, on while pd is low, the only place a pd-gated pfet can work: lower in the branch
* its channel would sit near pgate and never turn on, and in the diode's source alone both outputs
* would run at full source-gate voltage. 32 um carries the branch's 0.25 mA at 26 mV at tt and
* 32 mV at ss_cold, the same drop for the diode and its outputs, so the ratio holds, and the nfet
* output keeps 0.29 V of drain voltage at ss_cold against a saturation voltage near 0.15 V.
* Minimum length for the least gate load on pd.
xmhead phead pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* pfet diode and the current outputs to the core and the followers
* 50 uA in 60 um at L 2 um puts VSG near 1.25 V at tt, from the common source under the head switch.
* Each output is twice the diode. Its drain sits on a local nfet diode near 0.8 V, which leaves
* 0.75 V of source-drain voltage at ss_cold, and L 2 um holds the drain-voltage offset to about 2%.
* Bodies stay on vdd, 23 to 32 mV above the common source, the same for all three.
xmpd pgate pgate phead vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.2
xmpt itail pgate phead vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7
xmpf ifol pgate phead vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7

* Power-down switches on the local mirror gates, on while pd is high
* 2 um at L 0.5 um is about 1 kohm: it discharges some 5 pF of sink gates in a few ns, and holds a
* gate near 0.12 V against the 0.1 mA of an output left on. Off, it leaks 9 pA at ff_hot.
xmdt itail pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdf ifol pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RF gate divider with an RF-half replica in its lower leg
* rfb, and lob below, feed each channel's input network.
* The replica runs the pair's 30 uA/um at its 93 uA, so the sink drains sit at the lower resistor's drop.
* The lower leg takes 0.6 of what the replica leaves, so the sinks keep 0.36 V at the slow corners.
xrr1 vdd rfb vss sky130_fd_pr__res_high_po w=1.41 l=15.3
xmrr rfb rfb rfs vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 nf=1 ad=0.90 as=0.90 pd=6.78 ps=6.78
xrr2 rfs vss vss sky130_fd_pr__res_high_po w=1.41 l=23.5

* LO gate divider with a switch replica stacked on the RF-drain target
* The replica body sits on its source, as the quad's does in its isolated p-well.
* The upper leg is only 0.8 kohm, so the LO gates stay within 0.1 V of vdd and the quad keeps its source high.
xrl1 vdd lob vss sky130_fd_pr__res_high_po w=1.41 l=2.26
xmsr lob lob los los sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.24 ps=7.24
xrl2 los vss vss sky130_fd_pr__res_high_po w=0.69 l=17.4

.ends upmix_bias
