Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers read only the
specification and the plan, worked each case by hand from the PDK model cards, and ran
no simulation. A second review of the plan later added one case on the model. The
first schematic was then read as at a design review, with waveforms of its convert and
noise decks, and the plan for the drawn core was reviewed by hand once more. The last
six rows come from a reading of the drawn core and a hand review of the plan for the
blocks beyond the specification, the next two from a reading of the drawn followers
and load with CI rerun on a clean clone, and the last from a hand review of the power-down
state. Every case below was taken into the plan, and
the last column names the bench or run that now covers it. Where a later repair changed
the architecture, its row says so.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The gain was written with a factor 2/pi although the quad receives twice the
       half-circuit current, so the tank swung about 0.7 V with -15 dBm tones and IIP3
       fell near +2.5 dBm.
     - serious
     - Gain is (4/pi) eta G_m R_p A_f. A res_high_po de-Q shunt of 600 ohm a side sets
       R_p near 310 ohm. Two-tone levels are -20 dBm (high-linearity) and -25 dBm
       (low-power), and a one-tone run shows the numerical floor at the IM3 bins.
     - convert and iip3 benches (floor_hl_db, floor_lp_db), headroom bench
   * - At ss_cold (1.62 V, 0 C) a grounded-body switch needs 0.83 to 0.95 V of gate
       drive, so an LO divider from vdd left the RF pair in triode twice per LO period.
     - serious
     - The LO divider's lower leg is a switch replica on the RF-drain target, and the
       quad sits in isolated p-wells with bodies on its common sources.
     - headroom bench at every corner, iip3_hl at ss_cold and ss_hot
   * - The MIM corners (+11.5% and -11%) detune a tank of loaded Q 7 to 8 by 1.6 to
       2.7 dB, so the slow corner landed near -2 dB.
     - moderate
     - The de-Q shunt lowers the loaded Q near 3.6, and R_p and R_deg are both
       res_high_po, so resistor corners cancel to first order.
     - gain_hl and gain_lp at ss_cold, ss_hot and ff_hot
   * - An LO step cannot kick the tank, because the AC-coupled LO pins cannot hold the
       quad off balance and a balanced quad cancels a differential step.
     - serious
     - The stability bench steps the far ends of the two 0.25 pF load capacitors,
       in opposite directions and then together.
     - stability bench, both modes
   * - A balanced quad has no small-signal gain, so .noise through the LO pins divides
       by zero.
     - moderate
     - The noise bench instantiates the leaf blocks and offsets log_p and log_n by a DC
       source behind the feed resistors. The 0.9 dB folding term that it first added
       was replaced, as the conversion-gain case below describes.
     - noise bench (nf_dsb stretch row)
   * - The degeneration shunt gated by hl moves iip3_hl by only 1.5 dB, and swapped LO
       gates collapse the model's block-derived gain together with the transistor
       gain, so neither planted fault would be caught.
     - moderate
     - The planted faults are the RF coupling capacitors ten times too small
       (model_gain) and a miswired common-centroid quarter (lvs). The lp shunt across
       all three segments (iip3_lp) was replaced by the follower fault below.
     - miswired_quarter fault (lvs); the coupling-capacitor fault comes with the
       model and is on the pending list
   * - About 95 LO transients at 5 minutes each would take an hour of CI on 8 cores.
     - moderate
     - Each LO transient stays under 250 ns of simulated time with an RF coupling
       time constant near 20 ns.
     - CI time recorded in the README
   * - The leakage budget carried a spare factor of 2, and two grounded 1 kohm load
       halves would add 3 mW in low-power mode.
     - minor
     - Leakage is G_m v_RF / dI (0.2 mA allowed for 15 dB). The next filter's input is
       2 kohm floating with 0.25 pF a side.
     - leak bench (20 fixed-seed samples), power rows
   * - The model takes its LO leakage from a core without mismatch, where the sink
       difference is zero, so the shipped model would show almost no leakage and no
       row would notice. Low-power leakage is never measured with mismatch.
     - moderate
     - The model's leak for each mode must come from the worst fixed-seed mismatch
       sample of the core-and-load block run, and the high-linearity value is checked
       against the leak bench.
     - model bench (worst of 20 samples per mode), design notes
   * - The noise bench divided the frozen output noise by the frozen 1.9 GHz through-gain,
       which is 3.1 dB above the conversion gain, so it reported 14.5 to 15.2 dB where
       the estimate referred to the conversion gain is near 17.6 dB.
     - moderate
     - NF_DSB = S_out / (2 4kT0 R_s A_c^2), with A_c from a transient of the unfrozen
       mixer in the same deck. This changes the architecture's noise method.
     - noise bench (nf_dsb stretch row)
   * - The isolated p-wells of the quad and the followers had no junction to their deep
       n-wells, so about 100 fF on each RF drain was not simulated.
     - moderate
     - The junction at each well's planned area and perimeter, cathode on vdd. The
       quad's junctions leave its schematic once drawn, because extraction carries
       them. The kit's card could not be used as it is (see the design notes).
     - convert and iip3 at every corner, design notes (p-well comparison)
   * - upmix_core had no vdd port for its deep n-wells and their rings, so a drawn core
       could not match its schematic, and a floating deep n-well would not isolate the
       quad.
     - serious
     - upmix_core has a vdd port, and the top and every bench follow. This changes the
       architecture's port list.
     - lvs of upmix_core
   * - The two pin states that no mode names (both high, both low) were never
       simulated, yet a user can drive them.
     - minor
     - Their gain, IIP3 and power belong to the datasheet.
     - datasheet (states bench at tt, outside CI)
   * - The noise deck repeated the supply and reference lines of the bench fixture.
     - minor
     - Every deck includes one fixture.
     - every bench
   * - vss_core and vss are separate pins, but the substrate joins them on silicon.
     - minor
     - The datasheet says that both pins go to ground together, and no bench drives
       them apart.
     - datasheet
   * - With the sinks side by side and vss entering at one end, 11 mV between the two
       source returns would unbalance the tails by about 0.66 mA and cost about 5 dB
       of leakage margin, unseen by a capacitance-only extraction.
     - serious
     - Both sinks' base and high-linearity fingers form one common-centroid row with
       vss fed from its centre and mirror-image straps. The design notes give each
       side's return resistance and a leak run on a resistance extraction.
     - leak row, design notes
   * - Magic extracts one device per finger, so the first schematic's 240 core fingers
       would have taken CI near 100 minutes on 8 cores once the model was added.
     - serious
     - The sinks, finger switches and lp shunt use 40 to 50 um fingers, and the quad and
       RF pair 12.5 um fingers because of their one-ended poly gates (98 active fingers).
       The model's leak samples are operating points of the core.
     - CI time and core-minutes in the README, model bench time in the design notes
   * - Once the core is drawn, a planted patch to its schematic moves no figure, so the
       lp-shunt fault would go uncaught.
     - moderate
     - While a block stayed a schematic, its faults patched that schematic alone. Now
       that every block of the macro is drawn, each circuit fault makes the same slip in a
       schematic and in the drawing, so LVS still matches: the channel gating the
       follower's high-linearity switches with lp instead of hl adds about 8.6 mW in
       low-power mode.
     - follower_finger_on_lp fault (power_lp)
   * - A resistance extraction of the drawn core ran the tail at 8.65 mA against
       12.16 mA, because the sinks' sources sat about 32 mV above the core's ground
       label while the tail's reference diode sat on its own ground in the bias block.
     - serious
     - Each mirror is closed in its own sink row: a 10 um reference finger at the row's
       centre on the sinks' source bars, fed with a current from an nfet-fed pfet mirror
       in the bias block, and metal2 source bars with metal3 ground spines across the
       row. A drain-voltage replica (xmcp, xmcn) holds the reference finger's drain near
       the sink drains, because a plain diode left the tail 3.4 to 5.2% low. This changes
       the architecture's ports (itail and ifol in place of ntail and nfol).
     - tail_rc row of signoff/upmix_core_rc.toml at every corner, design notes
   * - Closing the mirrors locally moves their reference currents onto vdd, and a local
       diode of one shared drain strip would carry 1.0 mA in the core, which took
       low-power mode over 16 mW.
     - serious
     - Each local reference is one 10 um finger at 0.1 mA, the pfet diode branch takes
       50 uA, and the datasheet tabulates the power of every pin state at tt.
     - power_hl and power_lp; power_pd for the power-down state
   * - CI took 116 core-minutes and 20 minutes on 8 cores, and drawn followers and a flat
       macro would add 47 to 88 core-minutes.
     - serious
     - Each LO bench's settling was measured and the shortest that moves no figure by
       more than 0.05 dB was kept. The followers' DC devices take 40 um fingers. The
       macro's flat extraction replaced the leaves in signoff/upmix.toml once a timed
       clean-clone run of 121c583 held 24 min 25 s and 115.5 core-minutes.
     - CI wall time and core-minutes in the README, each bench's CPU and settling in the
       design notes
   * - One pfet mirror for two channels would let channel B's power-down edge kick
       channel A's tail by about 30%.
     - serious
     - The bias block holds one channel's branch (nfet output, head switch, pfet diode,
       outputs and the pull-downs on the local mirror gates), so a second channel gets a
       branch of its own, switched off inside it by its own pd. The MIM bypass of the
       shared iref gate and the second channel's pins come with the second channel.
     - disturbance row of the dual macro, not built yet
   * - The local diode's current returns through vss_core, so the mode bench's 1% band
       on the vss_core current loosened the specification's row, and the edge into
       power-down ends at a leakage no simulation settles to.
     - moderate
     - The mode bench reads the tail on the vss_core pin of the drawn macro, and takes
       each 1% band on the pin's final current less 0.11 mA, the most the core's
       reference finger is delivered at any corner, so no band is wider than 1% of the
       tail alone. Wake edges into a working state fall under mode_settle, and the edge
       into power-down from high-linearity mode has the project's row pd_settle: the
       tail below 1% of its prior value within 500 ns.
     - mode_settle row with its wake edges, pd_settle row at every corner
   * - Magic extracts the follower's p-well as a linear 0.12 fF/um^2, so about two
       thirds of the junction would leave each IF node once the followers are drawn.
     - moderate
     - The top carries the difference on if_p and if_n as the project's pw2dn diode,
       sized from the drawn wells.
     - iip3_hl at every corner, design notes (iip3 at ss_hot with and without it)
   * - One tree took 84 core-minutes of CI on one machine and 218 to 245 on a slower
       one, so a 2-core machine of the slower kind would pass CI's two hours before the
       macro's flat extraction is added. Every LO transient ran with a 2.5 ps step.
     - serious
     - Each LO bench takes the longest step that its own trial at tt and ss_hot allows,
       with reltol kept at 1e-4, and every CI record carries the CPU of one reference
       run (convert at tt, one core), so that machines of different speed compare.
     - the reference run beside every clean-clone run in the README's CI table, the
       step trials and each bench's CPU in the design notes
   * - Between the core alone drawn and the followers and load drawn, high-linearity
       IIP3 at its worst corner fell from +8.0 to +6.66 dBm and low-power IIP3 from +5.0
       to +1.66 dBm, most of it traced to the capacitance on the followers' IF nets, and
       the macro would add an IF route.
     - moderate
     - The IF nets' capacitance is traced shape by shape. About 70 fF a net lies in the
       devices' own strips and wells and about 10 fF in wiring, of which the narrowed
       bars take 6 fF, and if_p and if_n sit on the follower block's outer edge, so
       that the macro needs no IF route. High-linearity IIP3 at tt rose to +6.83 dBm.
       The remaining 1.2 dB needs more follower current than the power row's margin
       holds, as the design notes show.
     - iip3 at every corner, the IF nets' capacitance before and after each layout
       attempt in the design notes
   * - A pfet switch gated by pd in series with the pfet diode branch cannot sit below
       the pfet sources, where its channel is near pgate (0.33 to 0.81 V) and never turns
       on with its gate at 0 V. In the pfet diode's own source it stops the diode while
       the nfet output pulls pgate to vss, so both outputs run at full source-gate voltage
       and power-down draws 1.5 to 4 mW against 0.5 mW.
     - serious
     - One pfet head switch between vdd and the common source of the pfet diode and both
       outputs, 32 um at minimum length, off while pd is high. It drops 26 mV at tt and
       32 mV at ss_cold, the same for the diode and its outputs. nfet switches gated by
       pd pull itail and ifol to vss. In the powerdown bench at tt on b845a48 (bias as
       schematic, the other blocks extracted), power-down draws 0.345 mW with the gate
       dividers kept on, and the planted fault with the head switch's gate on vss
       0.808 mW.
     - power_pd at tt, pd_settle at every corner, mode_settle on the wake edges, the
       pd_branch_left_on fault
