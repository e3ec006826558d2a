Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers read only the
specification and the plan, worked each case by hand from the PDK model cards, and ran
no simulation. A second review of the plan later added one case on the model. Every
case below was taken into the plan, and the last column names the bench or run that
now covers it.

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
       source behind the feed resistors, then adds 0.9 dB for harmonic folding.
     - noise bench (nf_dsb stretch row)
   * - The degeneration shunt gated by hl moves iip3_hl by only 1.5 dB, and swapped LO
       gates collapse the model's block-derived gain together with the transistor
       gain, so neither planted fault would be caught.
     - moderate
     - The planted faults are the lp shunt across all three segments (iip3_lp), the RF
       coupling capacitors ten times too small (model_gain) and a miswired
       common-centroid quarter (lvs).
     - not built yet, listed on the pending list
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
     - not built yet, the rule stands with the model on the pending list
