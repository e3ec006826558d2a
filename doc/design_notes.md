# Design notes

Each entry is a failure met while the circuit was brought up or drawn, with its cause and the fix, or a run made outside CI with its result. Figures up to the section on the kit's junction card come from the first schematic (SKY130 models, estimated junction areas and wire loads), run with `signoff sim signoff/upmix.toml BENCH --corner CORNER` unless another run is named. From the section on the drawn core on, the same command simulates the core from its Magic extraction, and each section says which netlist it used.

## Tank centred at 2.19 GHz

The first tank used two crossed 8.5 um MIM capacitors. An AC scan of the tank with the quad balanced (a scratch deck, not committed) put the peak at 2.19 GHz, and the upper sideband at 2.0 GHz came out 0.6 dB above the wanted IF at 1.9 GHz. The quad drains and follower gates load each side with less capacitance than the plan assumed. The capacitors were enlarged until the scan peaked at 1.93 GHz at tt.

## IIP3 of +3.4 dBm in high-linearity mode

The first iip3 run at tt gave +3.43 dBm against the specification's +5 dBm, and low-power mode gave almost the same figure, so the transconductor was not the limit. Reading the IM3 at the gates, the sink drains, the tank and the IF output of one record showed a third-order ratio of 58 dB on the tank but 47 dB at the IF, so the followers set IIP3. The 0.25 pF loads draw about 0.3 mA a tone at 1.9 GHz, and the tank carries four tones (both sidebands of both RF tones), which is a large fraction of a 2.5 mA follower bias. The followers' bodies were moved to their sources (isolated p-wells, as for the quad) and the high-linearity follower finger was raised from 1 mA to 2.4 mA. IIP3 rose to +9.3 dBm at tt, for 5 mW more in high-linearity mode.

## Common-mode oscillation near 4.95 GHz

The first whole `signoff run signoff/upmix.toml` gave a stability figure of +4.2 dB at ss_hot and -18.2 dB at ss_cold, both on the common-mode kick. A scan of the IF common mode found a growing tone at 4.95 GHz. The tank capacitor sat between out_p and out_n, so the common mode saw only the coils and the parasitic capacitance and resonated near 5 GHz. There the followers, which see a purely capacitive common-mode load because the 2 kohm load floats, present a negative input resistance large enough to cancel the de-Q shunt. The tank capacitor is now one MIM from each side to vdd, so both modes resonate near 1.9 GHz, where the negative resistance is far smaller. The common-mode figure fell to about -24 dB.

## Sink headroom at the slow corners

The headroom bench at ss_hot showed the high-linearity tail finger 16 mV into triode at its operating point, before any signal swing. The sinks ran at 20 uA/um at L = 0.5 um (Vdsat near 0.3 V), the finger switch dropped about 55 mV, and the RF divider placed the sink drains at half of what the replica left. The reference density was halved to 10 uA/um by doubling every sink, the finger switches were doubled, and the lower leg of the RF divider now takes 0.6 of the drop, which moves margin from the RF pair to the sinks. The margins below are from the headroom bench at each corner, high-linearity mode, LO static (each switch at its crossover point).

| Margin (Vds minus Vdsat) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Tail sink, base | 0.33 V | 0.21 V | 0.18 V | 0.45 V |
| Tail sink, high-linearity finger | 0.30 V | 0.18 V | 0.14 V | 0.41 V |
| RF pair | 0.24 V | 0.17 V | 0.15 V | 0.31 V |
| LO switch | 0.74 V | 0.77 V | 0.70 V | 0.69 V |
| Follower sink | 0.69 V | 0.49 V | 0.47 V | 0.89 V |

| Node | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sink drain | 0.50 V | 0.37 V | 0.38 V | 0.64 V |
| RF gate | 1.45 V | 1.34 V | 1.33 V | 1.55 V |
| RF drain (quad common source) | 0.88 V | 0.67 V | 0.70 V | 1.10 V |
| LO gate | 1.72 V | 1.56 V | 1.55 V | 1.88 V |
| Tank | 1.74 V | 1.56 V | 1.56 V | 1.92 V |

The two -20 dBm tones swing the sink drains and RF sources by about 0.09 V peak, which the worst sink and RF margins (0.14 and 0.15 V at ss_hot) still hold. The switches keep far more margin than the tank swing of about 0.2 V needs, because the LO gate bias cannot rise above vdd. The RF drains sit 0.07 V below the 0.74 V of the plan's headroom table at ss_cold, and the switch margin shows that this costs nothing.

## Slow common-mode settling read as ringing

After the tank fix the stability figure was -22.7 dB at ff_hot, again on the common-mode kick, but the record showed no oscillation, only a slow drift of a few microvolts. The follower mirror line was isolated by 10 kohm, which with the sink gates gave a time constant near 15 ns, and the kick coupled into it through the sinks' drain capacitance. The line now has the same 0.8 kohm as the tail line, and the figure is -27.3 dB at ff_hot.

## Reference power counted as IP power

The first benches fed the 100 uA reference from vdd, so the bench's own source added 0.18 mW to both power rows. The reference now has its own supply in the testbench fixture.

## Follower finger switch drop

A check of the operating point at tt found the high-linearity follower finger's drain switch (60 um) dropping 133 mV at 2.4 mA, because its gate sits only about 1 V above the IF level and its body is on vss. Doubling the switch to 120 um cut the drop to 78 mV, but the whole `signoff run signoff/upmix.toml` then gave iip3_hl of +8.0 dBm at tt instead of +9.6 dBm, because the switch's drain junction is a nonlinear capacitance on the IF node. The switch went back to 60 um, since the finger sink keeps about 0.3 V of margin behind the larger drop. The same check found the RF replica at 28 uA/um rather than the pair's 30 uA/um, so its width went from 3.33 to 3.1 um.

## Kit junction card that stalls the transient

The p-well junctions were first written as the kit's sky130_fd_pr__model__parasitic__diode_pw2dn subcircuit from its combined model library. Every transient with it stopped on "timestep too small" within the first LO period, and a one-diode deck driven by a 1 GHz sine failed the same way. The card sets a series resistance of 9e-10 ohm, which leaves an internal node with a time constant near 1e-25 s. The blocks now carry a diode model of their own, pw2dn, that keeps the kit card's junction capacitance, grading coefficients, potentials, temperature terms and corner variables (sw_pw_dnw_cj and sw_func_pw_dnw_cj) and drops the series resistance. At 1 V reverse and 1 GHz it gives 38.96 fF for 100 um^2 and 40 um, against 38.98 fF from the kit's card in an AC run, where the card does converge.

## Crossings

The convert and iip3 benches were run once at six crossings of the specification's ranges that no locked corner holds, with the p-well junctions in both the core and the followers. The corners are defined in signoff/design/upmix_crossings.toml, which includes the project's configuration and is not run by CI. The command was `signoff sim signoff/design/upmix_crossings.toml convert iip3 --corner ss_1v98_cold,ff_1v62_hot,tt_cold,tt_hot,ss_low_rc,ff_high_rc -j 4 --out build/crossings_sch`, which took 7 min 55 s of CPU.

| Crossing | Process, supply, temperature, passives | Gain hl | Gain lp | IIP3 hl | IIP3 lp | Power hl | Power lp |
|---|---|---|---|---|---|---|---|
| ss_1v98_cold | ss, 1.98 V, 0 C, high | 0.42 dB | 0.76 dB | +10.7 dBm | +6.6 dBm | 42.1 mW | 15.7 mW |
| ff_1v62_hot | ff, 1.62 V, 85 C, low | 1.11 dB | 0.45 dB | +8.8 dBm | +5.1 dBm | 32.7 mW | 12.3 mW |
| tt_cold | tt, 1.8 V, 0 C, typical | 1.90 dB | 1.85 dB | +8.9 dBm | +4.7 dBm | 37.3 mW | 13.9 mW |
| tt_hot | tt, 1.8 V, 85 C, typical | 1.19 dB | 1.05 dB | +9.0 dBm | +5.2 dBm | 37.4 mW | 14.0 mW |
| ss_low_rc | ss, 1.62 V, 85 C, low | 1.88 dB | 1.33 dB | +7.3 dBm | +4.8 dBm | 32.7 mW | 12.3 mW |
| ff_high_rc | ff, 1.98 V, 85 C, high | -0.93 dB | -0.60 dB | +11.4 dBm | +6.7 dBm | 42.2 mW | 15.7 mW |

The same command with the core extracted (`--out build/crossings_ext`), run on the redrawn core with 12.5 um quad and RF fingers and the tank re-centred, took 26 min 34 s of CPU.

| Crossing | Gain hl | Gain lp | IIP3 hl | IIP3 lp | Power hl | Power lp |
|---|---|---|---|---|---|---|
| ss_1v98_cold | 0.43 dB | 0.82 dB | +10.7 dBm | +7.1 dBm | 42.1 mW | 15.7 mW |
| ff_1v62_hot | 0.98 dB | 0.45 dB | +8.6 dBm | +6.1 dBm | 32.7 mW | 12.3 mW |
| tt_cold | 1.78 dB | 1.82 dB | +8.9 dBm | +5.5 dBm | 37.3 mW | 13.9 mW |
| tt_hot | 1.05 dB | 1.01 dB | +9.1 dBm | +5.8 dBm | 37.4 mW | 14.0 mW |
| ss_low_rc | 1.84 dB | 1.37 dB | +7.5 dBm | +4.6 dBm | 32.6 mW | 12.3 mW |
| ff_high_rc | -0.98 dB | -0.56 dB | +11.3 dBm | +7.5 dBm | 42.2 mW | 15.7 mW |

Every gain and IIP3 limit holds at the crossings run, on the schematic and on the extracted core, so no crossing became a corner of the project's configuration. The power rows apply at typical, 1.8 V and 27 C only, so the 42 mW at 1.98 V is no miss. The weakest case is fast transistors with high passives, where the tank sits low in frequency and high resistors degenerate the pair further, which leaves 1.02 dB above the gain limit on the extracted core. In the schematic runs the typical corner gave 1.65 and 1.54 dB of gain and +9.0 and +5.0 dBm of IIP3 in the two modes.

The extracted crossings were run once more on the final core, with 183 ohm of degeneration and the mended sink row, by the same command (`--out build/crossings_ext -j 6`), which took 34 min 48 s of CPU.

| Crossing | Gain hl | Gain lp | IIP3 hl | IIP3 lp | Power hl | Power lp |
|---|---|---|---|---|---|---|
| ss_1v98_cold | 1.07 dB | 1.39 dB | +9.9 dBm | +6.5 dBm | 42.1 mW | 15.7 mW |
| ff_1v62_hot | 1.54 dB | 0.92 dB | +7.6 dBm | +5.6 dBm | 32.7 mW | 12.3 mW |
| tt_cold | 2.40 dB | 2.35 dB | +7.9 dBm | +4.9 dBm | 37.3 mW | 13.9 mW |
| tt_hot | 1.67 dB | 1.53 dB | +8.1 dBm | +5.1 dBm | 37.4 mW | 14.0 mW |
| ss_low_rc | 2.40 dB | 1.86 dB | +6.4 dBm | +3.9 dBm | 32.6 mW | 12.3 mW |
| ff_high_rc | -0.35 dB | -0.02 dB | +10.4 dBm | +7.0 dBm | 42.2 mW | 15.7 mW |

Every gain and IIP3 limit still holds. The weakest gain is -0.35 dB at ff_high_rc, and the weakest high-linearity IIP3 is +6.4 dBm at ss_low_rc, where low resistors degenerate the pair less, 1.4 dB above the limit.

With the core, load and followers extracted, the kept time steps and attempt 2 of the followers' IF wiring, the same command (`--out build/crossings_ext -j 4`, on the tree of d316e51) gave the table below. It ran beside the datasheet runs and was not timed.

| Crossing | Gain hl | Gain lp | IIP3 hl | IIP3 lp | Power hl | Power lp |
|---|---|---|---|---|---|---|
| ss_1v98_cold | 1.62 dB | 1.90 dB | +8.2 dBm | +3.5 dBm | 42.5 mW | 16.2 mW |
| ff_1v62_hot | 1.42 dB | 0.74 dB | +7.0 dBm | +4.4 dBm | 33.1 mW | 12.7 mW |
| tt_cold | 2.53 dB | 2.40 dB | +6.6 dBm | +2.8 dBm | 37.5 mW | 14.3 mW |
| tt_hot | 1.80 dB | 1.62 dB | +7.1 dBm | +3.2 dBm | 38.0 mW | 14.5 mW |
| ss_low_rc | 2.21 dB | 1.68 dB | +5.7 dBm | +2.8 dBm | 32.8 mW | 12.6 mW |
| ff_high_rc | 0.14 dB | 0.49 dB | +9.2 dBm | +5.3 dBm | 43.3 mW | 16.5 mW |

Every gain and IIP3 limit holds. Against the core alone drawn, the drawn followers and load cost 0.6 to 1.7 dB of high-linearity IIP3 at the crossings, as they did at the corners, and the weakest case is still ss_low_rc at +5.7 dBm, 0.7 dB above the limit, less than at any corner of the sign-off. The weakest gain rose to 0.14 dB at ff_high_rc with the re-centred tank. The power rows apply at typical, 1.8 V and 27 C only, so the 43.3 and 16.5 mW at 1.98 V are no miss.

With the power-down branch in the bias block, the same command (`--out build/crossings_pd -j 5`, on the tree of e5eaa59, beside one iip3 run and not timed) gave:

| Crossing | Gain hl | Gain lp | IIP3 hl | IIP3 lp | Power hl | Power lp |
|---|---|---|---|---|---|---|
| ss_1v98_cold | 1.62 dB | 1.90 dB | +8.2 dBm | +3.4 dBm | 42.4 mW | 16.1 mW |
| ff_1v62_hot | 1.41 dB | 0.73 dB | +7.0 dBm | +4.4 dBm | 32.9 mW | 12.6 mW |
| tt_cold | 2.53 dB | 2.40 dB | +6.6 dBm | +2.7 dBm | 37.4 mW | 14.2 mW |
| tt_hot | 1.80 dB | 1.62 dB | +7.0 dBm | +3.2 dBm | 37.9 mW | 14.5 mW |
| ss_low_rc | 2.20 dB | 1.68 dB | +5.7 dBm | +2.8 dBm | 32.6 mW | 12.5 mW |
| ff_high_rc | 0.14 dB | 0.49 dB | +9.2 dBm | +5.3 dBm | 43.2 mW | 16.4 mW |

Every gain and IIP3 limit holds. The weakest high-linearity IIP3 is +5.69 dBm at ss_low_rc, 0.04 dB below the tree of d316e51 and 0.69 dB above the limit, and the weakest gain 0.14 dB at ff_high_rc. The branch's head-switch drop takes a little tail current in every mode (section on the power-down state), which is the whole of the change.

## Drawn core

layout/upmix_core.tcl draws the core in Magic from the kit's generators, and `make build` writes build/gds/upmix_core.gds. The core is 56.3 by 165.8 um (9,361 um^2 as signoff reports it). It holds 102 active fingers and eight dummies, four in the quad wells and four at the ends of the sink row's halves (End dummies of the sink row, below). Each quad p-well is 13.25 by 17.54 um (232.4 um^2, 61.6 um of perimeter), close to the 232 um^2 that the schematic had planned.

| Group | Fingers | Placement |
|---|---|---|
| RF pair | 4 halves of 8 x 12.5 um, l 0.15 | two-by-two common centroid, xm1a xm2a over xm2b xm1b |
| Tail sinks | two halves of 12 x 50 um, l 0.5, a dummy at both ends of each, reference finger between | drain strips fp fn fp fn sp sn fp, reference, fn sn sp fp fp fn fn |
| Finger switches | 2 x 4 x 40 um, l 0.15 | either side of the sink row |
| Degeneration | six res_high_po 5.73 um strips, l 0.96 um outer and 0.68 um middle | ra ra rb, lp shunt (2 x 40 um), rb rc rc |
| LO quad | 2 wells of 18 x 12.5 um, l 0.15 | dummy, A B B A A B B A by drain strip, dummy |

`signoff run signoff/upmix_core.toml` passes DRC in both of the kit's decks, LVS and pex, and the convert bench on the extracted core. One extracted convert at tt (`signoff sim signoff/upmix_core.toml convert --corner tt`) took 82.6 s of CPU with the 102 transistors, and gave 1.52 dB (high-linearity) and 1.51 dB (low-power).

The first drawing used 25 um fingers for the quad and the RF pair (66 active fingers, 11,477 um^2). Its extracted convert bench at tt took 72.6 s of CPU, against 28.8 s for the schematic, and gave 0.59 dB (high-linearity) and 0.67 dB (low-power) before the tank was re-centred. Those fingers were shortened after the resistance extraction described below.

### Sink source returns

The source strips of the sink row run into a bus of metal1 and metal2 stacked, 3.9 um wide, below the row. vss enters at the bus centre through a 5 um wide feed, 2.6 um long, to the tap ring, and the two halves of the bus are mirror images. From the centre to the farthest source strip each side sees 9.48 um of bus (2.43 squares), which is 0.15 ohm with the two layers in parallel at 0.125 ohm/sq each, plus about 7 mohm of via1 and 0.24 ohm of strip tail that every strip has alike. With 6 mA spread along each half, the far end of either side sits about 0.46 mV above the feed, and the two sides match by construction. At gm/Id near 10 per volt this is under 0.03 mA of dI even if one side alone carried it, against the 0.2 mA that 15 dB of leakage allows.

### Problems met while drawing

- In batch mode `magic::gencell` printed "Box tool must be present" and placed devices 0.265 um off. Devices are now made with `magic::gencell_makecell` and placed with `getcell ... child 0 0 parent X Y`, which puts the device centre exactly.
- Below l 0.26 um the generator contacts the gates alternately at the top and the bottom, so an A B B A well has both LO nets at each end, and the guard ring's top and bottom metal blocked the way out. The well body is tied to its source through the ring's side metal, and metal1 stubs take the gate pads to metal2 bars.
- Magic's via.5a rule gave 1,080 errors, because the 0.23 um strips are narrower than a via1 tile. Every via tile now has a metal1 pad that extends 0.05 um past it.
- Magic moved the vss port label from metal1 onto the via array of the feed. The label now sits on the tap ring's metal1.
- Deep n-wells must be 6.3 um apart, so the two quad wells sit at x = +/-9 um, and the gap carries the metal3 LO gate straps.
- The miswired-quarter fault first broke the build instead of LVS, because the bar code asked for a net that the patch had left without pads. Bars are now drawn only for nets that have pads.
- dp first coupled 25.4 fF to out_p but 22.4 fF to out_n. The quad's bars were reordered, which gave 25.2 and 24.2 fF, and the 12.5 um quad gives 23.2 and 23.0 fF.

Known asymmetries that stay: fp and fn see 55.7 and 54.1 fF to vss, sp and sn 53.4 and 51.9 fF, and da and db 6.6 and 12.9 fF, because the resistor row's wiring is not mirrored. The shunt's 40 um strips are tapped by one metal2 bar each, which may add a few ohms to its 8 ohm on-resistance. It was not extracted with resistance.

## Tank re-centred on the extracted core

The noise bench prints the tank centre as the peak of the IF response through the frozen quad (tank_peak_ghz). With the quad's junctions drawn into the schematic it read 1.905 GHz at tt. On the extracted core it read 1.827 GHz, because the out nets carry about 70 fF of wiring and overlap to the RF drains that the schematic lacked, and the conversion gain fell to 0.59 dB at tt. The tank capacitor went from 20.4 to 19.35 um a side (0.83 to 0.75 pF), which put the peak at 1.900 GHz (`signoff sim signoff/upmix.toml noise --corner tt`). The whole `signoff run signoff/upmix.toml` then gave 1.52 dB at tt and 0.03 dB at worst (low-power mode, ss_hot). After the quad and RF pair were redrawn with 12.5 um fingers the out nets carried about 6 fF less and the peak read 1.907 GHz, so the capacitor went to 19.45 um a side (0.76 pF), which read 1.900 GHz.

## Headroom on the extracted core

The headroom bench now prints node voltages only, because an extracted core has no device names to probe. Saturation voltages were read once from the schematic at the same bias (a scratch deck of `@m` prints, not committed), and the margins below are the extracted Vds minus those. The commands were `signoff sim signoff/upmix.toml headroom --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/headroom_ext` and the same with `--schematic --out build/headroom_sch`. A capacitance-only extraction leaves the operating point where the schematic puts it: every node agrees within 0.3 mV, so one table serves both. The extracted run was repeated on the core redrawn with 12.5 um quad and RF fingers, and no node moved by more than 2 mV.

| Margin (Vds minus Vdsat) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Tail sink, base | 0.34 V | 0.21 V | 0.18 V | 0.45 V |
| Tail sink, high-linearity finger | 0.30 V | 0.18 V | 0.14 V | 0.42 V |
| RF pair | 0.25 V | 0.18 V | 0.15 V | 0.31 V |
| LO switch | 0.74 V | 0.77 V | 0.71 V | 0.69 V |
| Follower sink | 0.69 V | 0.49 V | 0.47 V | 0.90 V |

| Node | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sink drain | 0.50 V | 0.37 V | 0.39 V | 0.65 V |
| RF gate | 1.45 V | 1.34 V | 1.33 V | 1.55 V |
| RF drain (quad common source) | 0.88 V | 0.67 V | 0.70 V | 1.10 V |
| LO gate | 1.72 V | 1.56 V | 1.55 V | 1.88 V |
| Tank | 1.74 V | 1.56 V | 1.56 V | 1.92 V |

The saturation voltages used were 0.17, 0.15, 0.20 and 0.20 V for the sinks, 0.13, 0.13, 0.16 and 0.14 V for the RF pair, 0.12, 0.12, 0.15 and 0.13 V for the switches and 0.17, 0.15, 0.20 and 0.20 V for the follower sinks, at tt, ss_cold, ss_hot and ff_hot.

## Quad p-well junction against Magic's well capacitance

Magic extracts each quad p-well of the redrawn core over its deep n-well as a linear 30.2 fF to vdd. The kit's pw2dn junction card for the drawn well (232.4 um^2, 61.6 um) gives 102.7 fF at the ss_hot bias (RF drain at 0.70 V, vdd 1.62 V, cap high) and 82.8 fF at tt, read by an AC run of the card in a scratch deck. The excess of 72.5 fF was added from each RF drain to vdd in a copy of the extraction, and convert and iip3 were run at ss_hot with `signoff sim signoff/design/upmix_pwell.toml convert iip3 --corner ss_hot -j 2 --out build/pwell_run`, against the plain extraction through the same configuration (`-D variant=pwell_none --out build/pwell_none_run`). The copies were made with `sed '/^\.ends/i ...'` on build/extracted/upmix_core.spice, which `signoff extract signoff/upmix_core.toml upmix_core` writes.

| Figure at ss_hot | Extraction | With the junction excess | Change |
|---|---|---|---|
| Gain, high-linearity | 0.12 dB | 0.01 dB | -0.11 dB |
| Gain, low-power | -0.07 dB | 0.19 dB | +0.26 dB |
| IIP3, high-linearity | +13.2 dBm | +13.3 dBm | +0.05 dB |
| IIP3, low-power | +5.7 dBm | +3.6 dBm | -2.1 dB |

Every row still holds with the excess, but low-power IIP3 loses 2.1 dB of its 8.7 dB margin, so the linear extraction flatters that row. The first drawing (282.7 um^2 wells, 89 fF of excess) showed the same pattern, with -2.4 dB on low-power IIP3. The capacitance on the quad's common sources is charged at twice the LO through each crossover, which is the likely path, but no run has isolated it.

## LO gate resistance found by a resistance extraction

A leak run on a resistance-and-capacitance extraction of the core was made outside CI with signoff/design/upmix_rc.toml. The full run of 20 mismatch samples was started with `signoff sim signoff/design/upmix_rc.toml leak --corner tt -j 3 --out build/rc_run` and stopped after 12.5 min of CPU on each of its first three samples, none finished, because the extraction holds 6,060 resistors (4,157 of them on vss) and 20 samples would have taken several CPU-hours. A nominal run took its place: `signoff sim signoff/design/upmix_rc.toml leak --corner tt --samples 0 --out build/rc_nominal`, 23 min 0 s of CPU. The same bench without mismatch was run on the capacitance-only extraction (`signoff sim signoff/upmix.toml leak --corner tt --samples 0 --out build/c_nominal`) and on the schematic (`--schematic --out build/s_nominal`).

| Netlist of the core, tt, no mismatch | Wanted IF at the output | LO at the output | lo_leak_db |
|---|---|---|---|
| Schematic | -9.1 dBV | -76.0 dBV | 66.9 dB |
| Capacitance-only extraction, 25 um quad fingers | -9.6 dBV | -61.5 dBV | 51.8 dB |
| Resistance and capacitance, 25 um quad fingers | -16.0 dBV | -40.1 dBV | 24.1 dB |

The resistance extraction lost 6.4 dB of conversion gain. Below l 0.26 um the kit's generator contacts each gate finger at one end only, so each 25 um quad finger put 4.24 kohm of poly in series with its gate in Magic's extraction, about 1 kohm a switch against roughly 0.2 pF of gate, a pole near 0.8 GHz under a 1.95 GHz LO. The source returns were not the cause: the operating point of the resistance extraction puts sp and sn within 1 uV of each other, so the sinks stay balanced. Adding 4,243 ohm in series with each quad gate of the capacitance-only netlist, by hand in a scratch copy, reproduced the loss (-16.1 dBV). Scaled to what 12.5 um fingers give (1,061 ohm a finger with eight fingers a switch), the same copy lost nothing (-9.2 dBV), and 471 and 265 ohm gave -9.3 and -9.4 dBV. The same test on the RF gates at 4,243 ohm a finger moved the noise estimate from 17.51 to 18.39 dB and the gain at 50 MHz by -0.23 dB, and at 1,061 ohm to 18.33 dB and -0.16 dB.

The quad and the RF pair were redrawn with 12.5 um fingers, eight a switch and eight an RF half. The capacitance-only extraction, on which every row in CI runs, cannot show gate resistance, so the widest fingers are kept only for the sinks, the finger switches and the lp shunt, which carry DC or a mode level.

### Resistance extraction of the redrawn core

The nominal leak run was repeated on both extractions of the redrawn core. The capacitance-only run was `signoff sim signoff/upmix.toml leak --corner tt --samples 0 --out build/c_nominal2`. `signoff sim signoff/design/upmix_rc.toml leak --corner tt --samples 0 --out build/rc_nominal2` stopped at signoff's 30 minute limit with a second simulation running beside it, so its deck (build/rc_nominal2/spec/leak/tt/run.sp, with 7,316 resistors in the core) was run by ngspice directly in a scratch folder, which took 31 min 24 s of CPU, and the record was read by `measure/post.tcl leak`.

| Netlist of the core, tt, no mismatch | Wanted IF at the output | LO at the output | lo_leak_db |
|---|---|---|---|
| Capacitance-only extraction, 12.5 um quad fingers | -9.6 dBV | -59.9 dBV | 50.3 dB |
| Resistance and capacitance, 12.5 um quad fingers | -10.7 dBV | -29.1 dBV | 18.4 dB |

The shorter fingers recovered all but 1.1 dB of the conversion gain that the one-ended gates had cost. The LO at the output, however, rose from -40.1 to -29.1 dBV, so with resistance the core leaks 18.4 dB below the wanted IF before any mismatch, against the specification's 15 dB on the worst mismatch sample. The operating point of the first resistance extraction showed sp and sn balanced, and the resistor networks of the two LO gate nets and of the two out nets are not alike (for example 168 resistors on out_p against 172 on out_n), which first pointed at the quad's wiring. The next section traces the leak to two other causes.

### LO feedthrough of the resistance extraction traced

The 18.4 dB above was traced with a scratch testbench of the core alone (not committed): the core, load and followers, ideal sources at the bias levels that an operating point of the whole mixer gives, the bias block's LO feed network, no RF, high-linearity mode, 25 LO periods. It gave -60.0 dBV of LO at the IF on the capacitance-only extraction and -28.9 dBV on the resistance extraction, against -59.9 and -29.1 dBV from the leak bench. Copies of the resistance extraction were then edited one net family at a time, either joining the net's nodes to its port or moving coupling capacitors off nodes that sit behind large resistance.

Two paths make up the difference. The larger one is not in the drawing. The netlist that `signoff extract` writes for parasitics "rc" splits each net's coupling capacitance into four equal parts on four of its nodes. For log_p and log_n one of those nodes is the far end of a single gate finger of xq4 and xq3, behind 2.2 kohm of poly, so one finger of each n-side switch lagged by about 14 ps and the n-side pair commutated about 1.7 ps after the p-side pair. Moving those parts, and the like ones on dp, dn, rfg, ntail, hl and lp, to the neighbouring low-resistance node gave -46.6 dBV. Magic's own flat netlist of the same extraction, which keeps each coupling capacitor on the net's port, gave -48.2 dBV without any edit.

The smaller path is real. With the misplaced coupling moved, joining the sink sources to the vss port restored -59.5 dBV. An operating point with probe sources on the sink drains showed the two end fingers of the old row, both xmhp, carrying 370.8 and 362.5 uA against 360.3 and 353.3 uA for their neighbours. Their outer source strips were shared by no second finger, so each carried one finger's current along its 50 um of metal1 and sat about 3 mV lower, and the p side's tail ran about 20 uA above the n side's. The source-return estimate above had assumed every strip alike. The row now starts and ends on a one-finger drain strip, so every one of its 12 source strips is shared, with the order fp fn fp sn sp fn fp fn sp sn fp fn fp. Of four orders that end on drain strips, this one gave the smallest difference in an operating point of its resistance extraction (fp - fn -2.6 uA, sp - sn +2.7 uA, p - n +0.1 uA, against +19.9 uA for the old row).

| Row | Netlist of the core | LO at the IF, scratch testbench |
|---|---|---|
| Old | capacitance only | -60.0 dBV |
| Old | resistance extraction as signoff writes it | -28.9 dBV |
| Old | resistance extraction, coupling moved | -46.6 dBV |
| Old | Magic's own flat netlist, unedited | -48.2 dBV |
| New | capacitance only | -64.0 dBV |
| New | resistance extraction as signoff writes it | -29.0 dBV |
| New | resistance extraction, coupling moved | -63.2 dBV |
| New | Magic's own flat netlist, unedited | -57.2 dBV |

These runs used the 201 ohm degeneration and were not repeated with 183 ohm. With the new row the resistance extraction, once its coupling sits where Magic puts it, leaks no more than the capacitance-only one. The whole leak bench on that edited netlist of the new row (its deck run by ngspice directly, read by `measure/post.tcl leak`) gave 52.2 dB below the wanted IF with no mismatch, against 36.2 dB for the old row, and took 45 min of CPU.

The same operating points show a weakness that is not mended. The resistance extraction runs the tail at 8.65 mA against 12.16 mA on the capacitance-only one, because the sink sources sit about 32 mV above vss. The 50 um source strips and the 7.5 um of 0.29 um ring metal1 between the feed and the vss label both add to it, and their shares were not split. This likely accounts for most of the 1.1 dB of gain that the resistance extraction loses. The leak row is still judged only on the capacitance-only extraction, and the leak bench cannot be run on the resistance extraction as signoff writes it, so the item stays open on `signoff/pending` as a fault of the tool.

## Model bench

The model bench (`model/bench.tcl`, run by signoff as the command bench `model`) derives the Verilog-A model's parameters from block runs at each corner and then compares the model with the whole mixer at the convert point. The failures below were met while it was brought up, at tt with the core extracted.

### Coupling loss that the block runs cannot see

The first bench drove the core at its gates and compared the model, whose RF input was the pins, with the whole mixer. It gave a gain error of 0.70 dB in high-linearity and 0.97 dB in low-power mode, against the 0.5 dB of model_gain. A probe of the core gates in the whole mixer showed the 4 pF coupling capacitors losing 0.51 dB (high-linearity) and 0.57 dB (low-power) against the RF pair's input.

Larger capacitors were tried first. With 12.8 pF a side the loss fell to about 0.12 dB, the conversion gain at tt rose to 1.89 dB and the noise estimate at ss_hot fell from 18.37 to 18.17 dB. The check points of a `make sweeps` run on that netlist gave +7.2 dBm of high-linearity IIP3 at tt and +3.4 dBm in low-power mode, against +9.0 and +5.7 dBm with 4 pF, so the capacitors went back to 4 pF. A lower impedance at the gates at the tones' difference frequency is the likely cause, but no run has isolated it.

The model instead carries the bias block's coupling capacitor and feed resistor at their design values (4.08 pF and 5.0 kohm at tt, read from an AC and an operating-point run of the kit's devices) and the gate admittance that the core presents, which the bench reads from the gate drive's current at 50 MHz in the two-tone run (0.20 pF a side in high-linearity and 0.23 pF in low-power mode at tt). The error at tt fell to 0.03 dB. A fault in the bias block still shows, because the model keeps the design values while the whole mixer simulates the block, and the planted small_rf_coupling fault is aimed at exactly that.

### Follower gain under the LO

With the coupling loss removed, low-power mode still disagreed by 0.26 dB more than high-linearity mode. The follower's gain read from the two-tone record (IF output against tank at the wanted tone) was 0.877 in high-linearity and 0.833 in low-power mode, against 0.884 and 0.858 from the follower's AC run. At its low-power bias the follower loses 0.26 dB under the full tank swing, which an AC run cannot show. The bench now takes the follower's gain from the two-tone record, and uses the AC run only for the follower's output impedance and the next filter's load, which turn the loaded gain into the model's open-circuit a1 and r_out.

### Known imbalance lost in the transient

The first leak figure from the model was 69 dB below the wanted IF, against 26.7 dB from the leak bench. The gate offset that sets the known imbalance was written as the drive's dc value, which sets only the operating point, and the transient started from the sine's own offset of zero, so the transient held no imbalance and the LO bin was the nominal residue. The offset now stands in the sine as well.

In the run of `signoff run signoff/upmix.toml` that the datasheet quotes, the model's high-linearity leak at tt is 30.5 dB below the wanted IF (worst sample 32.8 uA of imbalance between the RF halves), against 31.2 dB from the leak bench's worst sample, which also holds the quad's own mismatch. In low-power mode the model gives 35.3 dB.

### Run time

The bench runs two core-and-load transients (two tones, then the known imbalance), two follower AC runs, 20 operating points and the whole-mixer convert transient for each corner. `signoff sim signoff/upmix.toml model --corner tt,ss_cold --out build/model_sim3 -j 2` took 8 min 26 s of CPU for the two corners, about 4.2 minutes a corner, with other simulations running beside it. The operating points take about 0.5 s each.

## Noise estimate at ss_hot

The stretch row nf_dsb missed at ss_hot on the extracted core, 18.37 dB against 18 dB, where the tank sits at 1.81 GHz and the conversion gain is lowest. Three changes were tried, each with the noise and iip3 benches at ss_hot on the extracted core in a scratch copy of the tree.

| Attempt | Noise at ss_hot | IIP3, high-linearity | IIP3, low-power | Kept |
|---|---|---|---|---|
| 12.8 pF RF coupling capacitors | 18.17 dB | +7.2 dBm at tt (from +9.0) | +3.4 dBm at tt (from +5.7) | no |
| De-Q shunt 800 ohm a side, with 12.8 pF | 18.14 dB | +9.4 dBm at ss_hot (from +10.0) | +2.8 dBm at ss_hot (from +3.4) | no |
| Degeneration 183 ohm (from 201), 4 pF | 17.74 dB | +8.2 dBm at tt (from +9.0) | +5.0 dBm at ss_hot (from +5.7) | yes |

The coupling capacitors are described under the model bench. The de-Q shunt (`signoff sim signoff/upmix.toml noise iip3 --corner ss_hot --out build/deq -j 2`, resistor length 4.0 to 5.33 um) raised the gain by 0.7 dB but moved the noise estimate by only 0.03 dB, so the shunt's own noise is not what sets the figure. The degeneration's thermal noise appears at the input almost as it stands, beside the 100 ohm source's, so it was shortened. It was first tried on the schematic (18.18 to 17.54 dB at ss_hot), then on the drawn core with each outer segment shortened from 1.2 to 0.96 um and the middle one from 0.85 to 0.68 um, which passes both DRC decks and LVS. `signoff sim signoff/upmix.toml noise iip3 --corner ss_hot,tt --out build/rdeg_ext -j 2` gave 17.74 dB at ss_hot and 16.83 dB at tt, for 0.8 dB of high-linearity IIP3 at tt. The segments measure 63.6 and 55.6 ohm (two strips in parallel at tt, from operating-point runs of one strip), so the total is 183 ohm.

## Mode-pin states

The two mode pins act independently. hl switches in the high-linearity fingers of the tail sinks and of the follower sinks, so it alone sets the supply current. lp switches the shunt across the middle degeneration segment, which carries no DC, so it sets the degeneration and leaves the power unchanged. The two states that the specification does not name were run at tt on the extracted core with the 183 ohm degeneration and the mended sink row, by `signoff sim signoff/design/upmix_datasheet.toml states --corner tt --out build/datasheet_states`. The named states come from `signoff sim signoff/upmix.toml convert --corner tt --out build/datasheet_convert` and `signoff sim signoff/upmix.toml iip3 --corner tt --out build/datasheet_iip3`. `tclsh doc/data/collect.tcl` writes the table below to doc/data/states.txt.

| State | hl | lp | Gain | IIP3 | Power |
|---|---|---|---|---|---|
| High-linearity | 1 | 0 | 2.14 dB | +8.02 dBm | 37.32 mW |
| Low-power | 0 | 1 | 2.04 dB | +5.09 dBm | 13.93 mW |
| Both high | 1 | 1 | 3.84 dB | +5.75 dBm | 37.32 mW |
| Both low | 0 | 0 | 0.55 dB | +7.43 dBm | 13.93 mW |

The tones were -20 dBm each for both high and -25 dBm each for both low, the levels that the iip3 bench uses for the mode with the same current, and the IM3 products stood 31.3 and 32.6 dB above the one-tone floor. On the previous drawing (201 ohm) the same runs repeated 5 dB lower moved the intercepts by +0.40 and -0.31 dB, so the levels lie in the third-order region. Both low is not a lower-power setting, because its power equals that of low-power mode. Both high trades IIP3 for gain at the high-linearity current, and both low trades gain for IIP3 at the low-power current. Neither was run at another corner, through the settling, stability or noise benches, or through the model, so the datasheet recommends only the two named states.

## Mirrors closed in their own sink rows

The resistance extraction of the first drawn core ran the tail at 8.65 mA against 12.16 mA, because the tail's reference diode sat on its own ground in upmix_bias while the sinks' sources sat about 32 mV above the core's ground label. Each mirror is now closed where its current returns. upmix_bias sends each block a reference current, and the block's own reference finger, at the row's length and density, sits on the sinks' source bus.

### Bias branch

The iref diode (20 um, l 1 um) drives one nfet output of 10 um at 50 uA, which feeds a pfet_01v8 diode of 60 um at l 2 um. Two pfet outputs of 120 um source itail to the core and ifol to the followers. An operating-point sweep of the branch alone, each output into a 10 um local diode, chose the sizes (a scratch deck, not committed).

| Sizes tried | Delivered at tt | ss_cold | ss_hot | ff_hot | nfet output drain at ss_cold |
|---|---|---|---|---|---|
| nfet l 0.5, pfet 20 um at l 1 | 91.3 uA | 85.0 uA | 89.7 uA | 97.7 uA | 0.32 V |
| nfet l 1, pfet 40 um at l 2 | 97.2 uA | 93.4 uA | 95.3 uA | 100.0 uA | 0.29 V |
| nfet l 1, pfet 60 um at l 2 (kept) | 97.6 uA | 94.3 uA | 96.1 uA | 100.4 uA | 0.33 V |

With l 0.5 and l 1 the outputs ran 9% low at tt, because both the nfet output's drain and the pfet outputs' drains sit 0.2 to 0.5 V away from their diodes. The longer devices hold that to about 2%. In the whole mixer the core receives 102.6 uA at tt, 98.1 uA at ss_cold, 100.0 uA at ss_hot and 106.5 uA at ff_hot (tail bench below), because its local reference sits lower than the 10 um diode of the sweep. The branch draws 0.25 mA from vdd, which now counts in the power rows.

### Reference at the sink row's centre

The sink row is split into two halves of twelve 50 um fingers (mirror images when this section was written, with drain strips fp fn fp sn sp fn fp and the reverse; End dummies of the sink row, below, gives today's order), with the reference finger (10 um, l 0.5 um) in the gap between them. Metal2 source bars cross every finger between the drain bars, so the bar pattern from the bottom is fp sp sn fn vss fn sn sp fp vss, three times. Five metal3 ground spines take the source bars down to a bus of metal1, metal2 and metal3 below the row, and the vss label sits on that bus. The reference finger's source strip runs up the gap and is tied to the four source bars above its middle, so that it samples the bars as the sinks' sources do.

The tail bench (benches/tail.sp) holds the LO static and prints, for each mode, the tail current (vss_core less the delivered reference) over the delivered reference current times the drawn ratio (1,200 um or 400 um against 10 um). signoff/upmix_core_rc.toml runs it on the core extracted with parasitics "rc", and its row tail_rc holds the worse mode within 3% of 1 at every corner. Three designs of the reference were run.

| Attempt | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1. Plain diode | schematic | 3.4% (hl 0.966) | 5.2% (hl 0.948) | 5.1% (hl 0.949) | 1.9% (hl 0.981) |
| 1. Plain diode | resistance extraction | 3.8% (hl 0.962) | | | |
| 2. Replica of 2 x 8 um | schematic | 1.1% | 1.3% | 1.7% | 1.2% |
| 2. Replica of 2 x 8 um | resistance extraction | 2.5% | 3.0% | 3.7% (hl 0.963) | 2.4% |
| 2. The same with 2 um sink-drain spines | resistance extraction | 2.4% | 2.8% | 3.4% (hl 0.966) | 2.2% |
| 3. Replica of 2 x 5 um, reference source on four bars (kept) | capacitance only | 1.1% (lp 1.011) | 1.8% (lp 1.018) | 1.8% (lp 1.018) | 0.9% (lp 1.009) |
| 3. Replica of 2 x 5 um, reference source on four bars (kept) | resistance extraction | 1.9% (hl 0.981) | 2.2% (hl 0.978) | 2.7% (hl 0.973) | 1.8% (hl 0.982) |

The plain diode's drain sits at its gate voltage, 0.3 to 0.45 V above the sink drains, so channel-length modulation left the high-linearity tail 3.4% low at tt and 5.2% low at the slow corners before any wiring was extracted. Two small devices (xmcp and xmcn, l 0.15) now stand between itail and the reference finger's drain (xd), gated by rfg_p and rfg_n. They hold xd near the RF pair's source voltage, which is the sink drains' voltage, raised by the lower Vgs of their lower current density. Their currents sum, so the RF signal cancels at xd to first order. Their width sets that offset, and it is a compromise, because the sink drains sit about 0.1 V higher in low-power mode, where the RF pair runs at a third of its current. The resistance extraction then lowers the high-linearity tail by 1.2 to 1.6% more, because the 6 mA of each side drops about 40 mV between the RF pair and the sink drains and the sinks' sources sit about 0.6 mV above the reference finger's (operating point of the extraction at tt). Widening the sink-drain spines from 1 to 2 um below the RF pair recovered only 0.3%. The kept design meets tail_rc at every corner with 0.3% to spare at ss_hot. Schematic and capacitance-only figures come from `signoff sim` of a scratch copy of signoff/upmix_core_rc.toml with parasitics "c" (or --schematic), and the resistance-extraction figures from `signoff run signoff/upmix_core_rc.toml`.

### End dummies of the sink row

A read of the drawn core found that no active sink finger had a dummy beside it. Each half began and ended on a one-finger drain strip of fp, so four of xmhp's eight fingers sat on a diffusion edge and none of xmhn's. On silicon the distance to the diffusion edge shifts a finger's threshold and mobility. Here that would have moved the p side of the high-linearity tail against the n side, which is an LO leak that no run can show: the kit's cards carry the stress parameters, but the extraction writes no sa or sb, so every finger simulates alike. Each half's sinks take an even number of fingers a side, and the two ends of a half are one finger each, so both ends of a half must belong to one net.

Each half now has a dummy finger of 50 um at both ends, with its gate and its outer strip on vss and its drain on the end finger's strip. The gate strap runs 0.15 um above the dummies' pads, and each half's active pads reach up to it. Each dummy's gate pad is tied on local interconnect to its own vss strip. The switches moved out by two finger pitches, and the block keeps its outline.

The first cut kept the mirror-image halves, so all four dummies hung on fp. That cost linearity at every corner, which `make check` of that working tree showed: high-linearity IIP3 fell from +6.54, +7.73, +8.91 and +7.69 dBm (tt, ss_cold, ss_hot, ff_hot, the run on 258d2a8) to +6.04, +7.52, +8.75 and +6.97 dBm, and the one-tone floor of the iip3 bench fell from 28 to 33 dB to 19 to 20 dB. The IM3 bins of the specification's tones are second-order bins too (25 MHz is f2 - f1, and 100 MHz is 2 f1), so an unbalanced tail shows there. Three runs of the extracted iip3 bench at tt (`signoff sim signoff/upmix.toml iip3 --corner tt`, the second a scratch copy of the first's deck with the four dummies deleted from its netlist) read the high-linearity IF at these bins, in dBV, against -18.8 dBV for each wanted tone:

| Sink row | LO at 1.95 GHz | 2 f1 at 1.85 GHz, one tone | 2 f1 - f2 at 1.925 GHz | IIP3 hl | Floor |
|---|---|---|---|---|---|
| Four dummies on fp | -48.6 | -91.0 | -70.8 | +6.04 dBm | 20.1 dB |
| The same, dummies deleted from the netlist | -63.0 | -102.3 | -71.8 | not read | |
| Two dummies on fp and two on fn (kept) | -59.5 | -114.6 | -72.1 | +6.66 dBm | 42.5 dB |

The dummies themselves did it. Their drain junctions and gate overlaps load one side only, and the extraction gave fp 156 fF to vss against 134 fF for fn.

The kept row ends the left half on xmhp and the right half on xmhn, so fp and fn carry two dummies each (xdum1 and xdum2 on fp, xdum3 and xdum4 on fn in the schematic). Mirror-image halves cannot do that, so the halves now differ: fp fn fp fn sp sn fp from the left end, and fn fn fp fp sp sn fn from the right end. Each sink still centres on the middle of the row, counted by fingers, and the low-power sinks sit side by side at the same place in both halves. Weighted by fingers and distance from the middle, the p and n sides balance as before (48 each), and xmsp and xmsn differ by 4, as before. The squared distances balance less well (24 against 12 before). Every order was counted: of those that centre each sink and split the dummies, the few that do better on squared distances (4) give up 4 on the plain distances. Extraction now gives fp 138 fF to vss and fn 147 fF, fp five drain strips and fn five, against six and four before. The 8 fF left was not traced.

`signoff run signoff/upmix_core.toml` passes DRC in both decks, LVS with the four dummies, pex, function_core and the miswired-quarter fault. `make check` of the working tree passed every configuration: high-linearity IIP3 reads +6.66, +7.76, +8.94 and +7.88 dBm, the one-tone floor 35 to 42 dB in high-linearity mode and 30 to 40 dB in low-power mode, and the worst LO leak 26.9 dB (tt, sample 9). Gain at tt is 2.284 and 2.087 dB, against 2.289 and 2.086 dB on 258d2a8. The extracted convert bench at tt took 79.2 s of CPU on this machine, against 77.0 s for 258d2a8, so the dummies cost no simulation time.

| tail_rc with the end dummies | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Capacitance only (scratch copy of signoff/upmix_core_rc.toml) | 1.1% (lp 1.011) | 1.8% (lp 1.018) | 1.8% (lp 1.018) | 0.9% (lp 1.009) |
| Resistance extraction (`make check`, signoff/upmix_core_rc.toml) | 2.1% (hl 0.979) | 2.3% (hl 0.977) | 2.8% (hl 0.972) | 1.9% (hl 0.981) |

The datasheet's states, response and two-tone tables and its two plots were made again from runs on the kept row, by the commands that doc/data/collect.tcl and doc/data/spectrum.tcl name. At tt the LO in the two-tone spectrum reads -59.5 dBV against -63.0 dBV in the earlier spectrum run, and the high-linearity gain at 850 MHz 2.01 dB against 1.92 dB in the earlier response run. Both earlier runs predate the mirrored replica as well.

The capacitance-only figures did not move. The resistance extraction lost 0.1% at each corner, with the first cut and with the kept row alike, which leaves 0.2% of margin at ss_hot. The likely cause is the longer source bus of the longer row, which was not traced.

Two reference fingers still have no dummies. The core's reference finger stands alone in the gap between the halves, with a diffusion edge on both sides, so on silicon its threshold can differ from that of the sinks' inner fingers. Dummies there would widen the gap by two pitches and move the gate rail and the source strip that runs up the gap. The same holds for the followers' reference. The follower row has no end dummies either. Its halves end on xmhp at the outer end and xmhn at the gap, so p and n keep one edge finger each. Dummies there would push the followers' wells apart and lengthen the IF wiring, which already costs IIP3, and they would have to be split between the sides as the core's are.

### LO feedthrough of the resistance extraction on the redrawn core

The scratch testbench of the core alone was rebuilt for the core with its local reference, source bars and three-finger shunt (not committed): the channel with its estimated wire loads, the coils and the follower wells, ideal sources at the bias levels of an operating point of the whole mixer (rfg at 1.449 V, the LO divider at 1.721 V, itail and ifol at 102.6 uA), the bias block's LO feed resistors and coupling capacitors driven from the 100 ohm LO source at 0 dBm, high-linearity mode, no RF, and 10 LO periods of settling before 25 recorded ones. The LO at the IF was read by the project's DFT.

| Netlist of the core, tt, no mismatch | LO at the IF | Tail at the operating point | CPU |
|---|---|---|---|
| Capacitance only | -61.4 dBV | 12.232 mA | 7 s |
| Resistance extraction as signoff writes it (7,591 resistors) | -28.5 dBV | 12.071 mA | 296 s |
| The same, coupling moved to nodes within 100 ohm of the port (165 of 417 capacitors) | -55.3 dBV | 12.071 mA | 271 s |
| Magic's own flat netlist, unedited (53,860 resistors) | -55.1 dBV | 12.070 mA | 1,097 s |

Magic's own netlist and the edited one agree within 0.2 dB, so the misplaced coupling still accounts for the -28.5 dBV of the netlist that signoff writes, and the item stays open as a fault of the tool. With wire resistance the redrawn core leaks about 6 dB more LO than the capacitance-only extraction shows. Against the wanted IF near -10 dBV at -10 dBm (leak bench), that is still about 45 dB before mismatch, against the specification's 15 dB on the worst sample. The resistance netlists also put out_p 0.4 mV below out_n at the operating point, which was not traced. The whole leak bench was not run on any of these netlists, and no other corner was run. These runs predate the sink row's end dummies and were not repeated on the kept row.

## Bench run time and settling

Every transient with the LO running starts from the operating point and settles before the record that the post script reads (20 ns for convert, leak, flatness, noise and the model's known-imbalance run, 40 ns for iip3 and the model's two-tone run). The runs below used the extracted core of commit 3440e6f (capacitance only) with the bias, load and followers as schematics. CPU is the user plus system time of the whole command, ngspice included, from `/usr/bin/time -f '%U %S' signoff sim signoff/upmix.toml BENCH --corner tt -j 1 --out build/timing_BENCH`. Other simulations shared the machine, and two runs of the same deck differed by up to about 20%. signoff prints no run time. For a sampled row it prints the figure's range over the samples and the worst sample, and `--samples 0` runs the circuit without mismatch and leaves the row out.

| Bench | Settling before | Settling after | CPU before | CPU after |
|---|---|---|---|---|
| convert | 200 ns | 40 ns | 116.0 s | 47.0 s |
| convert of signoff/upmix_core.toml | 200 ns | 40 ns | 130.9 s | 44.2 s |
| iip3 | 200 ns | 200 ns | 253.5 s | unchanged |
| leak, 20 samples with -j 3 | 200 ns | 200 ns | 1,540.5 s | unchanged |
| mode | LO static | unchanged | 8.0 s | unchanged |
| stability | LO static | unchanged | 22.9 s | unchanged |
| flatness | 200 ns | 40 ns | 173.4 s | 68.5 s |
| noise, transient | 200 ns | 40 ns | 72.8 s | 25.8 s |
| headroom | operating point | unchanged | 4.8 s | unchanged |
| model: two-tone, known imbalance, whole mixer | 200, 40, 200 ns | 200, 10, 40 ns | 329.4 s | 251.1 s |
| Sum | | | 2,652 s | 2,266 s |

The model bench's whole-mixer and model runs read benches/convert.sp, so they follow its settling. The CPU after the change comes from one run of each changed bench at tt with the final decks (`signoff sim signoff/upmix_core.toml convert --corner tt` for the core's configuration). `tclsh tests/all.tcl` passed all 108 tests with them.

Each trial changed the settling alone, in a scratch copy of the tree under build/settle, and ran the benches at tt and ss_hot, the leak bench with `--samples 0`. The tables give each figure's change against 200 ns as tt / ss_hot, in dB or dBm. The model's a3 and leak parameters are given as 20 log10 of their ratio to the 200 ns value. A setting passes when no figure of the bench moves by more than 0.05 dB at either corner.

| Figure | 100 ns | 60 ns | 40 ns | 30 ns |
|---|---|---|---|---|
| convert gain_hl_db | -0.003 / -0.005 | -0.016 / -0.019 | -0.039 / -0.038 | +0.059 / +0.047 |
| convert gain_lp_db | -0.003 / -0.004 | -0.015 / -0.018 | -0.038 / -0.036 | +0.057 / +0.047 |
| flatness flatness_db | -0.002 / 0.000 | -0.015 / 0.000 | -0.038 / 0.000 | +0.060 / 0.000 |
| noise nf_dsb_db | +0.002 / +0.005 | +0.016 / +0.020 | +0.039 / +0.039 | -0.059 / -0.047 |
| model gain_transistors_hl_db | -0.003 / -0.005 | -0.016 / -0.019 | -0.039 / -0.038 | not run |
| model gain_error_db | +0.000 / -0.001 | +0.005 / +0.002 | +0.000 / -0.002 | not run |

In these trials the model's two-tone run moved with the other benches. Power moved by less than 0.02% in every trial. In flatness only the 50 MHz point moved (as convert's gain_hl_db), and the 450 and 850 MHz points by 0.004 dB at most. convert at 40 ns was also run at ss_cold (-0.038 and -0.036 dB) and ff_hot (-0.036 and -0.037 dB). The changes shrink by a factor of 4 to 6 from 60 to 100 ns, a decay of 22 to 29 ns, near the 20 ns of the RF coupling network (4.08 pF and 5.0 kohm). At 30 ns they change sign and exceed 0.05 dB at tt, so 40 ns is kept with little margin.

| Figure | 300 ns | 175 ns | 150 ns | 100 ns | 60 ns | 40 ns |
|---|---|---|---|---|---|---|
| iip3 iip3_hl_dbm | +0.016 / not run | +0.037 / +0.284 | +0.067 / not run | +0.246 / -1.458 | -2.10 / -8.12 | -8.58 / -12.03 |
| iip3 iip3_lp_dbm | +0.028 / not run | +0.070 / +0.163 | +0.093 / not run | +0.027 / -0.301 | -4.89 / -6.13 | -10.41 / -10.25 |
| leak lo_leak_db, no mismatch | -0.063 / -0.250 | not run | +0.562 / not run | +2.25 / -3.51 | -15.5 / -17.1 | -24.1 / -23.6 |
| model a3_hl | not run | not run | +0.019 / +0.062 | +0.141 / -0.065 | +0.870 / +1.722 | -1.449 / -1.501 |
| model a3_lp | not run | not run | +0.019 / +0.079 | +0.245 / +0.410 | +1.492 / +1.634 | -2.639 / -2.019 |

iip3, leak and the model's two-tone run keep 200 ns. Their figures read small products, the IM3 products 56 to 64 dB below the wanted tones and the LO residue 53 to 55 dB below the wanted IF, while gain reads the wanted tone itself. A residue of the start-up transient that moves gain by 0.003 dB at 100 ns moves these by tenths of a dB or more. The iip3 bench's one-tone floor (floor_hl_db) fell from 29.7 to 12.1 dB at 100 ns at tt. Note that the leak figure without mismatch is not settled to 0.05 dB even at 200 ns, because 300 ns moved it by 0.25 dB at ss_hot. The row reads the worst of 20 samples, and `signoff sim signoff/upmix.toml leak --corner tt -j 3` gave 31.24 dB (sample 12) with 200 ns, in 537 s of wall time.

The known-imbalance run has no RF tone and starts from an operating point that already holds the offset, so it was tried at 20 and 10 ns with the whole-mixer run at 40 ns and the two-tone run at 200 ns.

| Figure | 20 ns | 10 ns |
|---|---|---|
| model leak_hl | -0.004 / -0.003 | -0.008 / -0.005 |
| model leak_lp | -0.005 / -0.005 | -0.011 / -0.009 |
| model gain_error_db | +0.001 / +0.003 | +0.001 / +0.003 |

With the final settling the model bench gave a gain error of 0.025 dB at tt, 0.137 dB at ss_hot, 0.129 dB at ss_cold and 0.125 dB at ff_hot. The mode, stability and headroom benches run with the LO static and were left as they are, because their stimulus times are what they measure. The datasheet decks (states.sp, response.sp) and the transistor points of model/sweeps.tcl still settle for 200 ns.

Each planted fault runs one bench. The first two faults were not rerun, so their costs are those of the same benches, unpatched, with the final settling.

| Fault | Configuration | What it runs | CPU now |
|---|---|---|---|
| follower_finger_on_lp | signoff/upmix.toml | convert at tt, caught by power_lp | about 47 s (116 s before) |
| small_rf_coupling | signoff/upmix.toml | model at every corner, caught by model_gain | about 1,040 s (251, 253, 263 and 273 s at tt, ss_hot, ss_cold and ff_hot) |
| miswired_quarter | signoff/upmix_core.toml | `make build` and LVS, no simulation | 12.0 s, from `signoff run signoff/upmix_core.toml --only faults` |

## Drawn followers

layout/upmix_follower.tcl draws the followers in 29.9 by 67.0 um (2,002 um^2) with 45 fingers. Each follower (ten 10 um fingers, l 0.15) sits in its own isolated p-well of 6.51 by 12.14 um (79.0 um^2, 37.3 um of perimeter) with its body on its source, and the deep n-wells' rings are strapped to vdd. The sinks form one row of two mirror-image halves of ten 40 um fingers (drain strips xmhp xmhn xmsp xmsn xmhp xmhn and the reverse), with the 10 um reference finger alone between them. Nine of the row's fifteen metal2 bars are source bars, the centre one also taps the reference finger, and five metal3 spines take them to a bus that holds the vss label. Each IF net has a single bar near the row's centre, to keep wiring off the outputs, and leaves the block on its bottom edge. Each finger switch is two 30 um fingers around one drain strip, which is the smallest drain junction that 60 um can have with the kit's generator (9.9 um^2 drawn, as the old six-finger drawing would have drawn).

`signoff run signoff/upmix_follower.toml` passes DRC in both decks, LVS and pex, and its convert row at every corner, with the core and load as schematics. One extracted convert at tt took 84.5 s of CPU against 37.9 s for the schematic. The drawn followers cost IIP3, because their source and drain strips couple about 92 fF of wiring onto each IF net, most of it inside the devices.

| IIP3 at tt, core and load as schematics | Schematic followers | Drawn followers |
|---|---|---|
| High-linearity | +7.79 dBm | +6.58 dBm |
| Low-power | +2.66 dBm | +0.73 dBm |

These were run through a scratch copy of signoff/upmix_follower.toml with the iip3 bench added. Removing the IF nets' capacitors from the extracted netlist recovered all of the low-power loss and most of the high-linearity loss. Going from two IF bars a side to one, and shortening the spine, saved about 15 fF.

### Junction excess of the follower wells

Magic extracted each follower well as first drawn (7.11 by 12.74 um, 90.6 um^2, 39.7 um) as a linear 10.9 fF to vdd (0.12 fF/um^2), where the kit's pw2dn card gives 36.8 fF at tt with the IF near 0.86 V (AC run of the card in a scratch deck). The top carries the difference on if_p and if_n as the project's pw2dn diode at 0.57 of the well's area with its whole perimeter (51.8 um^2, 39.7 um), which gives 26.0 fF at that bias and keeps the junction's nonlinearity. The iip3 bench was run with and without it, on the drawn core, load and followers with the tank re-centred (`signoff sim signoff/upmix.toml iip3 --corner ss_hot,tt`, the diodes commented out in a working copy for the second run).

| IIP3 | ss_hot, with the excess | ss_hot, without | tt, with | tt, without |
|---|---|---|---|---|
| High-linearity | +8.91 dBm | +9.15 dBm | +6.54 dBm | +6.77 dBm |
| Low-power | +2.01 dBm | +2.84 dBm | +2.74 dBm | +3.52 dBm |

The excess costs 0.2 dB of high-linearity and 0.8 dB of low-power IIP3. Every corner still holds both limits with it (iip3 at every corner below).

### IF nets of the drawn followers

In signoff's extraction of the followers at c342c01, each IF net carried 35.1 fF to vdd, 27.6 fF to vss, 12.7 fF to its finger net (fp or fn) and 6.8 fF to ifol, and high-linearity IIP3 at its worst corner (tt) was +6.66 dBm, against the +8.0 dBm that the mixer held with only the core drawn. The shapes behind these figures were found by erasing one group of them from the flattened GDS that signoff extracts and extracting it again with Magic. The table gives the fall of if_p's coupling for each group (if_n is its mirror image). A negative figure means the erased shape shielded the net from the substrate.

| Shapes erased, c342c01, if_p | To vdd | To vss | To fp | To ifol |
|---|---|---|---|---|
| IF bar across the sink row, metal2, 2.28 um tall | 0.0 fF | 4.9 fF | 1.0 fF | 0.6 fF |
| IF spine from the row to the well, metal3 | 0.2 fF | 1.2 fF | 0.8 fF | 0.1 fF |
| Three IF bars across the follower, metal2 | 2.7 fF | -1.0 fF | 0.0 fF | 0.0 fF |
| Six source strips of the follower, metal1 and local interconnect | 11.9 fF | -1.2 fF | 0.0 fF | 0.0 fF |
| Drain strip of the finger switch, metal1 and local interconnect | 0.0 fF | -0.2 fF | 7.8 fF | 0.0 fF |
| Two drain strips of the base sink, metal1 | 0.0 fF | 11.2 fF | 0.8 fF | 2.0 fF |
| The same strips, metal1 and local interconnect | 0.0 fF | 17.4 fF | 1.0 fF | 5.7 fF |

Of the rest of the coupling to vdd, 10.9 fF is the p-well over its deep n-well (0.12 fF/um^2). About 70 fF of each IF net therefore lies in the devices' own strips and the well, which the kit's generator draws at these sizes, and only the bars and spines, about 10 fF, are wiring that can go. In high-linearity mode the switch joins fp to if_p, so the finger net's own coupling also loads the follower: 48.7 fF to vss at c342c01, most of it on its four 40 um drain strips in the sink row (fn carries 53.1 fF).

The layout was changed in two attempts. Attempt 1 is the commits cd46e8e and 84f6c0f, measured together at 84f6c0f. It narrows the IF and finger bars across the row to 0.8 um, centred in their slots, and takes 0.3 um of margin off every side of the follower wells and the ring. With the wells at 6.51 by 12.14 um (79.0 um^2, 37.3 um), Magic's linear part falls to 9.5 fF, and the top's junction excess becomes 45.05 um^2 and 37.3 um, 23.5 fF at tt with the IF near 0.86 V from the card's own expressions. It also puts if_p and if_n on the bottom edge, mirror images about the block's centre line, each on a 0.4 um metal3 leg that carries its spine on down past the row, so the macro can take the IF off that edge without a route. The leg costs 2.1 fF to vss and 0.5 fF to fp (erased from attempt 1's GDS), which the narrow bars more than repay. Attempt 2 (d567b5f) narrows the three IF bars across each follower to 0.8 um as well. They carry a third of the follower's 4 mA each, and the vdd bars between them, which carry half, stay whole.

| Attempt | Commit | IF to vdd | IF to vss | IF to fp or fn | IF to ifol | fp to vss | IIP3, high-linearity, tt | IIP3, low-power, tt |
|---|---|---|---|---|---|---|---|---|
| Baseline | c342c01 | 35.1 fF | 27.6 fF | 12.7 fF | 6.8 fF | 48.7 fF | +6.66 dBm | +2.71 dBm |
| 1 | 84f6c0f | 33.8 fF | 26.2 fF | 11.5 fF | 6.6 fF | 40.5 fF | +6.80 dBm | +2.96 dBm |
| 2 | d567b5f | 32.2 fF | 25.9 fF | 11.5 fF | 6.6 fF | 40.5 fF | +6.83 dBm | +3.02 dBm |

The capacitances are if_p's and fp's. Those of if_n agree within 0.3 fF, and fn carries 53.1, 45.5 and 45.5 fF to vss. Every figure comes from the drawn core, load and followers extracted by Magic (capacitance only), with the bias block and coils as schematics, and with every LO bench still at the 2.5 ps step that the section on the time step below replaced. Each run was made at the root of a worktree of its commit after `make build`:

```
signoff extract signoff/upmix_follower.toml upmix_follower --to build/ext_base
signoff sim signoff/upmix.toml iip3 --corner tt -j 1 --out build/iip3_base
signoff sim signoff/upmix.toml convert --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/convert_base
signoff sim signoff/upmix.toml leak --corner tt --samples 0 -j 1 --out build/leak_base
signoff extract signoff/upmix_follower.toml upmix_follower --to build/ext_a1
signoff sim signoff/upmix.toml iip3 --corner tt -j 1 --out build/iip3_a1
signoff extract signoff/upmix_follower.toml upmix_follower --to build/ext_a2
signoff sim signoff/upmix.toml iip3 --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/iip3_final
signoff sim signoff/upmix.toml convert --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/convert_final
signoff sim signoff/upmix.toml leak --corner tt --samples 0 -j 1 --out build/leak_final
```

The first four lines ran at c342c01, the next two at 84f6c0f and the rest at d567b5f. Attempt 2 at every corner, against the baseline:

| Figure | tt | ss_cold | ss_hot | ff_hot | Baseline, worst |
|---|---|---|---|---|---|
| IIP3, high-linearity | +6.83 dBm | +7.95 dBm | +9.09 dBm | +8.00 dBm | +6.66 dBm (tt) |
| IIP3, low-power | +3.02 dBm | +1.97 dBm | +2.27 dBm | +4.57 dBm | +1.66 dBm (ss_cold) |
| Gain, high-linearity | 2.29 dB | 1.76 dB | 1.27 dB | 1.42 dB | 1.26 dB (ss_hot) |
| Gain, low-power | 2.10 dB | 1.61 dB | 1.00 dB | 1.08 dB | 0.98 dB (ss_hot) |

The baseline's worst IIP3 figures are those of the whole-mixer run in the Results section of the overview, whose tt figures the baseline run above repeats. Power at tt is 37.686 mW in high-linearity and 14.348 mW in low-power mode, as at the baseline. LO leakage at tt without mismatch is 50.63 dB below the wanted IF, against 50.62 dB at the baseline. The leak row's 20 mismatch samples were not run.

Layout alone cannot reach +8.0 dBm at tt. The two attempts gained 0.17 dB for 6 fF off each IF net's wiring, 2.5 fF off its junction excess and 8 fF off each finger net, about 0.01 dB a femtofarad, so the remaining 1.2 dB would need about 120 fF, more than all of the net's wiring. The circuit has to change, and six changes were tried at tt on attempt 2's extraction. Each was edited into the extracted netlist and the schematic in a scratch worktree, simulated through the cell's extracted key (`signoff sim signoff/upmix.toml iip3 --corner tt -j 1`), and not committed. The drawn wiring was kept, apart from the capacitances named.

| Trial at tt, attempt 2's extraction | IIP3, high-linearity | IIP3, low-power |
|---|---|---|
| As drawn, finger switch 60 um | +6.83 dBm | +3.02 dBm |
| No finger switch, high-linearity fingers straight on the IF node | +5.75 dBm | not valid |
| Finger switch 90 um | +6.52 dBm | +2.55 dBm |
| Finger switch 120 um | +5.99 dBm | +2.10 dBm |
| Deep n-wells on out_p and out_n instead of vdd | +6.97 dBm | +3.93 dBm |
| Followers 150 um in wells 5 um taller | +5.53 dBm | +1.94 dBm |
| High-linearity fingers 320 um, 4.8 mA a follower | +7.97 dBm | +3.00 dBm |

The trial without a switch stands for fingers switched at their gates. It leaves the fingers on in low-power mode too, so its low-power figure (+5.57 dBm, with 4 mA in each follower) is no mode of the mixer. For the deep n-well trial, the well's linear 9.5 fF was moved from vdd to the follower's gate, the well excess diode was put on the gate too, and the deep n-well's 16.8 fF to vss (0.12 fF/um^2 on 121.7 um^2, with the ring outside it) was put on out_p and out_n. For the wider followers, the well's linear part and excess grew with the well (111.6 um^2, 47.3 um).

IIP3 at tt does not follow the capacitance on the IF node alone. Taking the switch away costs 1.1 dB and widening it to 120 um costs 0.8 dB, so the switch's nonlinear channel and junction on the IF node partly cancel the follower's own distortion at tt, and 60 um is near the best width. A smaller switch junction is not the change to make. Moving the deep n-wells onto the follower gates bootstraps the well junction, which gains 0.14 dB in high-linearity mode and 0.91 dB in low-power mode. Its cost is 16.8 fF more on each tank node, which a tank capacitor about 0.2 um narrower a side takes back (estimated from the 1 um step in the section on the tank re-centred on the drawn blocks, not run), and the ring and strap moved from vdd to out_p and out_n. A wider follower adds more well junction than its lower overdrive saves.

The change that reaches the aim is the follower's high-linearity bias. With the finger sinks at 320 um instead of 240 um, each follower carries 4.8 mA instead of 4 mA, and high-linearity IIP3 at tt is +7.97 dBm with low-power mode unchanged. That costs 2.9 mW at tt (2 times 0.8 mA at 1.8 V), more than the power row's 2.3 mW of margin (37.69 of 40 mW), so the current has to come out of another branch in high-linearity mode. The only branch large enough is the core's tail, whose cut would cost gain and the core's own IIP3. That trade was not run, nor were the trials at the other corners, nor gain, power and leakage for any trial.

## Drawn load

layout/upmix_load.tcl draws the two tank capacitors and the two de-Q shunts as a mirror-image pair about a vdd spine of metal 3 and metal 4, in 44.6 by 24.8 um (1,108 um^2). The shunts lie below the capacitors. Their inner terminals go up to vdd on metal 3, and their outer terminals up to a wide metal 4 extension of each top plate. The shunts' guard rings are substrate taps, so the load has a vss port, and the shunts' bodies are on vss in the schematic.

Magic's extraction of the kit's cap_mim_m3_1 adds a capacitance from top plate to bottom plate that silicon does not have: 33.95 fF for a bare 19.45 um capacitor extracted alone, which is the tech file's metal 4 over metal 3 overlap applied under the capacitor layer, where the top plate shields metal 3 from metal 4. With the core as a schematic, the drawn load moved the tank centre from 1.9515 to 1.9129 GHz, and removing the two out-to-vdd capacitors from the extraction put it back at 1.9470 GHz, so about 34 of the 38.6 MHz are this artefact (`signoff sim signoff/upmix_load.toml noise --corner tt`, with and without --schematic, and a scratch copy of the extraction).

## Tank re-centred on the drawn blocks

With the core, load and followers extracted and the follower wells' excess in the top, the noise bench read the tank at 1.831 GHz at tt and the conversion gain at 1.57 dB with 19.45 um capacitors. The capacitors went to 18.45 um a side, which read 1.901 GHz and 2.25 dB (`signoff sim signoff/upmix.toml noise --corner tt`). The centre includes the MIM artefact above, about 31 fF a side at this size, so on silicon the tank would sit near 1.93 GHz, which costs less than 0.1 dB at the loaded Q near 3.6.

## Headroom on the drawn blocks

The headroom bench was rerun at every corner after the tank was re-centred, with the core, load and followers extracted (`signoff sim signoff/upmix.toml headroom mode stability --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/headroom_all`). It now also prints the bias branch's two output voltages. The margins subtract the saturation voltages of the section on the extracted core.

| Margin (Vds minus Vdsat) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Tail sink, base | 0.33 V | 0.22 V | 0.18 V | 0.45 V |
| Tail sink, high-linearity finger | 0.30 V | 0.18 V | 0.14 V | 0.41 V |
| RF pair | 0.25 V | 0.18 V | 0.16 V | 0.31 V |
| LO switch | 0.74 V | 0.77 V | 0.71 V | 0.69 V |
| Follower sink | 0.69 V | 0.50 V | 0.47 V | 0.89 V |

| Node | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sink drain | 0.50 V | 0.37 V | 0.38 V | 0.65 V |
| RF gate | 1.45 V | 1.34 V | 1.33 V | 1.55 V |
| RF drain (quad common source) | 0.88 V | 0.67 V | 0.70 V | 1.10 V |
| LO gate | 1.72 V | 1.56 V | 1.55 V | 1.88 V |
| Tank | 1.74 V | 1.56 V | 1.56 V | 1.92 V |
| Core reference output, source-drain | 0.99 V | 0.78 V | 0.80 V | 1.20 V |
| nfet output drain (pfet diode gate) | 0.55 V | 0.33 V | 0.44 V | 0.81 V |

Every margin is within 0.01 V of the table on the extracted core, because the local mirrors deliver the same tail. The pfet outputs keep at least 0.78 V of source-drain voltage against an overdrive near 0.3 V, and the nfet output keeps 0.33 V at ss_cold against a saturation voltage near 0.15 V. The same run gave the tail settling after a mode edge as 20.5 to 23.1 ns and the ringing after a load kick as -43.2 dB at worst (ff_hot, common mode).

The datasheet's response deck (benches/response.sp) reads the same figure as the flatness bench, one conversion gain a frequency, so it takes the flatness bench's 40 ns of settling. The states deck keeps 200 ns, because it holds two-tone runs.

## CI time with the drawn blocks

`make check` in the working tree, with the core, load and followers drawn and the settling above, took 1,483 s of wall time and 131.6 core-minutes (7,835 s user plus 63 s system CPU) on 8 cores, with the datasheet's states and response runs sharing the machine for most of it. `bash .ci/run` in a fresh clone with nothing else running then took 24 min 39 s, with `make check` at 1,475 s of wall time and 136.8 core-minutes (8,148 s user plus 62 s system). There the spec rows of signoff/upmix.toml took 943 s of wall time and its two faults 378 s, and the configurations of the core, followers, load and tail_rc took 72, 39, 19 and 36 s. Every figure of the two runs agreed. Before this work CI took 20 min 17 s and 116 core-minutes with only the core drawn, so the shorter settling paid for the drawn followers and load and the three new configurations. A later clean-clone run on commit 1006c0d, on another machine, took 16 min 3 s, with `make check` at 960 s of wall time and 90.0 core-minutes (5,353 s user plus 48 s system), the whole mixer's rows at 609 s and its faults at 237 s. The tree differed from the first run's only in the n-side replica's mirroring and in the layout scripts' shared placing proc, so most of the difference is the machine.

`make check` of the working tree with the split end dummies ran on a slower machine of 8 cores with nothing else running. It took 2,395 s of wall time and 243 core-minutes (14,510 s user plus 68 s system), with the whole mixer's rows at 1,757 s and its faults at 464 s, and every configuration ended SIGNOFF PASS. On that machine the extracted convert bench at tt took 77.0 s of CPU for the tree of 258d2a8 and 79.2 s for the working tree, so the dummies cost almost nothing and the rise against 258d2a8's clean-clone run (94.2 core-minutes) is the machine's: the same decks took about 2.6 times the CPU. At that speed CI is over the 180 core-minutes that fit a 2-core machine's two hours.

`bash .ci/run` in a fresh clone of cbbcfcf, on the same slower machine with nothing else running, passed in 36 min 50 s, with `make check` at 2,206 s of wall time and 218.1 core-minutes (13,024 s user plus 61 s system), the whole mixer's rows at 1,529 s and its faults at 497 s, and every configuration SIGNOFF PASS. That is about 110 minutes on a 2-core machine of that speed, inside the two hours but over the 180 core-minutes that the project aims at. A second clean-clone run, on 4e23dfe, which changed only text, took 41 min 40 s on the same machine, with `make check` at 2,497 s of wall time and 245.3 core-minutes (14,646 s user plus 72 s system), rows 1,683 s and faults 603 s, every configuration SIGNOFF PASS. The two runs of one set of decks differ by 12% of CPU, and the second is about 123 minutes on 2 cores, past the two hours. The README's CI section holds every clean-clone run of this work.

## Time step of the LO benches

Every transient with the LO running used a 2.5 ps step with reltol 1e-4, and ngspice takes the step as its largest time step, so the CPU of these benches follows the step almost in proportion. Each bench was tried at longer steps in scratch copies of the tree in which only the step of its tran lines changed, with `signoff sim signoff/upmix.toml BENCH --corner C -j 1` at tt and ss_hot (leak with `--samples 0`), the datasheet decks through signoff/design/upmix_datasheet.toml, and the transistor points of `make sweeps` through `tclsh model/sweeps.tcl` on each tree's model run. The model's runs read their step from the bench whose figure they mirror (the two-tone runs from iip3, the known imbalance from leak, the whole mixer from convert), so a bench and its model run change together. Only steps that fit a whole number of times into the 20 and 40 ns records were tried, because the DFT reads whole periods.

A step is kept when no figure moves by more than 0.05 dB (gain, power, flatness, noise) or 0.1 dB (IIP3, LO leakage, the model's a3 and leak) against 2.5 ps at either corner, and each one-tone floor of the iip3 bench stays within 1 dB. reltol stays at 1e-4. The table gives each figure's change as tt / ss_hot in dB or dBm, the model's a3 and leak as 20 log10 of their ratio to the 2.5 ps value, and the floors as the change of floor_hl_db and floor_lp_db. The 2.5 ps figures are those of the clean-clone CI run of c342c01 in the README for iip3, and of runs of the same tree beside the trials for the other benches. The trials ran on one machine of 8 cores, up to seven single-core runs at a time.

| Bench and figure | 5 ps | 6.25 ps | 8 ps | 10 ps | 12.5 ps | Kept |
|---|---|---|---|---|---|---|
| convert gain_hl_db | -0.004 / -0.008 | not run | not run | -0.016 / -0.038 | -0.024 / -0.054 | 10 ps |
| convert gain_lp_db | 0.000 / -0.006 | not run | not run | +0.001 / -0.027 | +0.002 / -0.038 | |
| flatness flatness_db | -0.001 / +0.001 | not run | not run | -0.005 / +0.003 | -0.005 / +0.010 | 10 ps |
| flatness, worst of its three gains | -0.004 / -0.008 | not run | not run | -0.016 / -0.038 | -0.024 / -0.054 | |
| noise nf_dsb_db | +0.003 / +0.008 | not run | not run | +0.016 / +0.038 | +0.024 / +0.054 | 10 ps |
| leak lo_leak_db, no mismatch | 0.000 / -0.001 | -0.029 / +0.013 | -0.138 / +0.019 | -0.002 / -0.230 | not run | 6.25 ps |
| iip3 iip3_hl_dbm | +0.002 / +0.016 | -0.347 / +0.010 | +0.225 / -0.81 | -0.371 / -0.062 | not run | 5 ps |
| iip3 iip3_lp_dbm | -0.005 / +0.002 | -0.011 / 0.000 | not recorded | -0.169 / +0.017 | not run | |
| iip3 floors, hl and lp | +0.03 and +0.08 / within 0.02 | -17.8 and +0.1 / -18.6 and +0.1 | -4.4 and -1.7 / -13.8 and -3.6 | -7.3 and -15.7 / -3.0 and -10.7 | not run | |
| model a3_hl and a3_lp, every run at the one step | 0.009 at most / 0.041 at most | not run | +0.202 and -0.182 / not run | not run | not run | 5 ps for the two-tone runs |

Power moved by 0.001 mW at most in every trial, and the tank peak of the noise bench not at all. In convert, flatness and noise the changes grow with the step and are largest at ss_hot, where 12.5 ps first passes 0.05 dB. The iip3 bench reads IM3 products about 60 dB below the wanted tones, and at 6.25 ps its one-tone floor already falls by 18 dB at both corners, which is why it needs the shortest step. The 10 ps figures of iip3 come from the issue's own trial on the same tree.

The leak row reads the worst of 20 mismatch samples, so it was rerun whole at the kept step (`signoff sim signoff/upmix.toml leak --corner tt -j 2`, both trees, same seeds). The worst sample stayed sample 9 and moved from 26.920 to 26.885 dB. The next three samples (2, 19 and 16, all below 33 dB) moved by 0.09 dB at most, and the samples above 36 dB by up to 0.33 dB, because their LO residue is smaller still and they do not set the row.

The model bench was then run with each of its runs at the kept steps (two-tone 5 ps, known imbalance 6.25 ps, whole mixer 10 ps), as were the datasheet decks and the transistor points of the sweeps.

| Figure | Kept steps | Kept steps, two-tone settling 150 ns |
|---|---|---|
| model a3_hl | -0.009 / -0.041 | +0.012 / +0.046 |
| model a3_lp | +0.009 / -0.011 | +0.032 / +0.048 |
| model leak_hl, leak_lp | -0.010, -0.006 / -0.018, -0.014 | the same |
| model gain_error_db | +0.018 / -0.015 | +0.017 / -0.015 |
| states, gains of both pins high and both low | -0.016, +0.001 / -0.038, -0.027 | not run |
| states, IIP3 of both states | +0.003, -0.002 / +0.014, +0.002 | not run |
| states, one-tone floors | +0.02, +0.15 / -0.02, +0.02 | not run |
| response, worst of its 18 gains | -0.016 / -0.038 | not run |
| sweeps, transistor gain points (level and 850 MHz, both modes) | -0.013 at most / -0.026 at most | the same |
| sweeps, transistor intercept points, hl and lp | +0.002, -0.005 / +0.016, +0.001 | the same |

Every figure stays inside its tolerance at the kept steps. The states and response decks were run through signoff/design/upmix_datasheet.toml in both trees, the sweeps with the 150 ns two-tone settling in one tree and without it in another, which gave the same transistor points because those runs read benches/iip3.sp and benches/convert.sp. The model's two-tone runs now settle for 150 ns, where the settling trial of the section on bench run time moved a3 by 0.08 dB at most at 2.5 ps. Against 200 ns at the kept steps, 150 ns moved a3_hl by 0.09 dB and a3_lp by 0.06 dB at ss_hot and by 0.02 dB at tt, inside the 0.1 dB tolerance, and the two columns above show the two changes partly cancelling against 2.5 ps. The leak bench keeps its 200 ns, because that trial moved its figure without mismatch by 0.56 dB at 150 ns.

### CPU of each bench

Each bench was run once at tt on one core in a clone of c342c01 and in the working tree with the kept steps and attempt 2 of the followers' IF wiring, by `/usr/bin/time -f '%U %S' signoff sim signoff/upmix.toml BENCH --corner tt -j 1` (leak with `--samples 0`). The two trees ran one bench each at a time, side by side, with nothing else running on the 8 cores. CPU is user plus system time of the whole command, ngspice included.

| Bench | c342c01, 2.5 ps | Kept steps | Ratio |
|---|---|---|---|
| convert | 75.7 s | 28.4 s | 0.38 |
| iip3 | 512.6 s | 269.1 s | 0.52 |
| leak, one sample without mismatch | 131.1 s | 57.2 s | 0.44 |
| mode (LO static) | 14.6 s | 13.9 s | |
| stability (LO static) | 34.2 s | 33.4 s | |
| flatness | 113.0 s | 42.3 s | 0.37 |
| noise | 39.1 s | 17.3 s | 0.44 |
| headroom (operating point) | 7.7 s | 7.1 s | |
| model | 424.7 s | 167.9 s | 0.40 |
| Sum, with the leak row's 20 samples counted as 20 such runs | 3,844 s | 1,723 s | 0.45 |

CPU fell less than the step rose: four times the step gave convert, flatness and noise 0.37 to 0.44 of their CPU, and twice the step gave iip3 0.52. The model bench also gains from its two-tone runs' 150 ns of settling. Per corner, iip3 is now the most costly bench, and the leak row's 20 samples the most costly row. The small_rf_coupling fault reruns the model bench at every corner, about four times its tt figure, so about 670 s of CPU at this speed instead of about 1,700 s.

### make check side by side

`make check` ran in a clone of c342c01 and in a fresh clone of d316e51 (the kept steps, the 150 ns two-tone settling and attempt 2 of the IF wiring) at the same time on one machine of 8 cores, each with an empty HOME and nothing else running, from `/usr/bin/time -f '%U %S %e' make check`. Both ended every configuration SIGNOFF PASS, with every planted fault caught. Because the two shared the machine, both wall times are longer than a run alone would take, and c342c01 ran alone for its last 16 minutes.

| Tree | Wall time | CPU | Whole mixer: rows, faults |
|---|---|---|---|
| c342c01 | 2,761 s | 200.1 core-minutes (11,950 s user, 55 s system) | 2,152 s, 438 s |
| d316e51 | 1,809 s | 100.1 core-minutes (5,964 s user, 44 s system) | 1,293 s, 368 s |

The kept steps take `make check` to 0.50 of c342c01's CPU, against the target of 0.55. The same c342c01 tree took 146.2 core-minutes in an earlier clean-clone run on a machine of this kind with two other simulations beside it, so one tree's CPU moved by about a third with the load beside it (or with the machine, which the two runs did not share). The ratio holds only because both trees ran under the same load.

The kept step moves some figures of the CI run by the amounts of its trial. The worst high-linearity gain reads 1.237 dB at ss_hot against 1.260 dB at c342c01, because 10 ps reads 0.038 dB low there and attempt 2 of the IF wiring adds 0.014 dB. The worst LO leakage sample reads 26.887 against 26.920 dB, of which the step's trial accounts for 0.035 dB. At one step, gain, power and leakage are no worse with the new IF wiring (section on the IF nets of the drawn followers).

`bash .ci/run` in a fresh clone of ee13f53, beside a read-only copy of the shared folder, with an empty HOME and nothing else running on the same machine of 8 cores, passed in 14 min 27 s, with `make check` at 863 s of wall time and 82.7 core-minutes (4,926 s user plus 34 s system), the whole mixer's rows at 572 s and its faults at 188 s. Every configuration ended SIGNOFF PASS and the three planted faults were caught (power_lp at 23.16 mW, model_gain at 4.95 to 7.68 dB, and the core's miswired quarter by LVS). The reference run right after it took 28.6 s of CPU.

After the review mends of 3b1779c (the model's step check and two comments, no bench or circuit change), `bash .ci/run` ran once more in the same way in a fresh clone and passed in 15 min 38 s, with `make check` at 935 s of wall time and 88.9 core-minutes (5,298 s user plus 38 s system), rows 637 s and faults 199 s, every configuration SIGNOFF PASS, the three faults caught with the same figures, and every row's figure the same as in the ee13f53 run. Its reference run took 26.9 s of CPU, so the two runs differ by about 8% of CPU on one machine with the same decks.

## Power-down state

The pd pin drives its switches directly, as hl and lp do, so the IP still holds no control logic (design review, the head-switch finding). In upmix_bias the channel's branch (the nfet output, a pfet head switch, the pfet diode and its two outputs, and two pull-down switches) sits in its own section, with only the reference diode's gate, vdd and vss shared, so that a second channel can take a copy with its own pd, pgate, phead, itail and ifol. pd high turns the head switch off and the two nfet switches on: these pull itail and ifol, the local mirror gates of the core and the followers, to vss, so every sink, both local reference fingers and the core's replica cascodes carry no current, and the nfet output then pulls pgate to vss. The four states of hl and lp are unchanged, and the mode pins do nothing in power-down.

### Head switch

The head switch carries the branch's 0.25 mA, the same drop for the pfet diode and both outputs, so their ratio holds, but pgate moves down with the common source and takes drain voltage from the nfet output. The pfets' bodies stay on vdd, so the drop also body-biases them and their source-gate voltage grows: pgate fell by more than the drop itself. The first size, 24 um at minimum length, dropped 35 mV at tt and 43 mV at ss_cold and left the nfet output 0.278 V at ss_cold, 52 mV less than before. 32 um was kept. From the headroom bench (`signoff sim signoff/upmix.toml headroom --corner C`, the bias a schematic and the other blocks extracted, on the tree of b845a48; the column without a switch is the table of the section on headroom on the drawn blocks):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Head switch drop, 24 um | 35.2 mV | 42.7 mV | not run |
| Head switch drop, 32 um (kept) | 26.3 mV | 31.9 mV | 23.4 mV |
| nfet output drain, no switch | 0.55 V | 0.33 V | 0.81 V |
| nfet output drain, 24 um | 0.507 V | 0.278 V | not run |
| nfet output drain, 32 um (kept) | 0.518 V | 0.291 V | 0.783 V |

The nfet output keeps 0.29 V at ss_cold against a saturation voltage near 0.15 V. The pull-down switches are 2 um at L 0.5 um, about 1 kohm on: they discharge some 5 pF of sink gates in a few ns, and under the planted fault, with the outputs left on, they hold itail and ifol at 0.116 V at tt, well below the sinks' threshold (powerdown bench on a patched copy, with the two gates measured). Off, the itail switch leaks 1 pA at tt and 9 pA at ff_hot (headroom bench on a scratch copy with a zero-volt source in its drain).

The branch costs the working modes a little tail current: each pfet output and the nfet output lose the drop from their drain voltages. In the convert bench at tt, high-linearity power went from 37.686 to 37.569 mW and gain from 2.2714 to 2.2683 dB, low-power power from 14.348 to 14.304 mW and gain from 2.0996 to 2.0946 dB (d316e51's make check against the clean-clone CI run of b845a48). In the same CI run high-linearity IIP3 at tt went from +6.830 to +6.804 dBm, and low-power IIP3 at ss_cold from +1.973 to +1.845 dBm, the largest move, at the corner where the drop is largest. tail_rc holds 2.74% at worst (ss_hot), against 2.8% before, because it compares the tail with the reference that is actually delivered.

The new devices change the order of the mismatch draws, so every sample of the leak row and of the model's 20 operating points is a new draw: the leak row's worst sample is now sample 7 at 30.1 dB (sample 9 at 26.9 dB before).

### Edges and power

From the clean-clone CI run of b845a48 (bias a schematic, core, load and followers extracted), the mode bench at every corner:

| Edge | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Wake into high-linearity mode, tail within 1% | 52.7 ns | 57.0 ns | 59.8 ns | 49.1 ns |
| High-linearity to low-power | 21.4 ns | 20.5 ns | 23.1 ns | 23.1 ns |
| Low-power to high-linearity | 19.7 ns | 19.2 ns | 21.7 ns | 21.2 ns |
| Wake into low-power mode, tail within 1% | 54.8 ns | 58.3 ns | 61.5 ns | 52.4 ns |
| Into power-down from high-linearity mode, tail below 1% (pd_settle) | 5.1 ns | 5.5 ns | 7.3 ns | 5.4 ns |
| Tail in power-down, highest in the last 50 ns of that window, against the prior tail | 8.9e-6 | 9.9e-6 | 1.3e-5 | 8.9e-6 |
| The same, 100 to 150 ns after hl and lp changed inside power-down | 4.3e-6 | 5.7e-6 | 8.3e-6 | 3.6e-6 |

mode_settle now reads the worst wake, 61.5 ns at ss_hot, against the 500 ns limit. The wake takes about 55 ns, a little under the 60 to 100 ns estimated by hand: pgate recharges through the pfet diode, and the outputs then charge the sink gates.

power_pd is 0.345 mW at tt with the mode pins set either way (powerdown bench, same run): 0.192 mA, nearly all of it the RF and LO gate dividers. Once outside CI at ff_hot (`signoff sim signoff/upmix.toml powerdown --corner ff_hot`, same tree, not in CI) it is 0.519 mW, over the 0.5 mW that the row holds at tt: the dividers draw more at 1.98 V on the low-resistance corner, and leakage is only about 3.6 uW of it (the trial below, with the dividers off, at ff_hot). The row is stated at tt as the specification's power rows are, so ff_hot is recorded here and in the datasheet and gates nothing. In power-down the IF pins float up near their follower's gate less a threshold, 1.66 and 1.68 V at tt and 1.83 and 1.85 V at ff_hot (mode pins as for high-linearity and low-power), held only by the follower's subthreshold current against the next filter's input, and the tank sits at vdd through the coils.

The planted fault (tests/faults/pd_branch_left_on.patch, the head switch's gate on vss) draws 0.808 mW at tt in the same bench on a patched copy, so power_pd catches it: the pfet outputs push their currents into the pull-downs.

### Dividers on or off in power-down: trial

The trial turned the dividers off too: in a scratch copy (not committed), a pfet of 60 um at minimum length, gate on pd, fed the tops of the RF and LO dividers from vdd. It drops about 10 mV at tt (LO gates 1.711 V against 1.721 V, RF gates 1.442 V against 1.449 V), and the dividers were not re-trimmed for it. Power is the powerdown bench; the wake is the time from pd falling to the end of the first 20 ns window after which every window's gain lies within 0.1 dB of the last, with RF 50 MHz at -20 dBm (the wake bench of signoff/design/upmix_datasheet.toml), each on the tree of b845a48 and on the trial copy.

| | Dividers on (kept) | Dividers off (trial) |
|---|---|---|
| Power in power-down, tt | 0.345 mW | 0.0007 mW |
| Power in power-down, ff_hot | 0.519 mW | 0.0036 mW |
| Wake, tt, high-linearity / low-power | 55.0 / 57.5 ns | 137.5 / 115.0 ns |
| Wake, ss_cold, high-linearity / low-power | 57.5 / 65.0 ns | 192.5 / 145.0 ns |

The dividers stay on. Off, they save 0.34 mW at tt, under 1% of the high-linearity power, but the wake takes 2.4 times as long at tt and 3 times at ss_cold, because the RF coupling capacitors then recharge through 5 kohm (about 20 ns a time constant, to within a fraction of a percent). Their charge would also flow back into the RF and LO sources at every wake (not simulated), and the switch's drop would move the gate levels with the corner, so the dividers would need re-trimming. 0.345 mW meets the 0.5 mW row at tt.

### Model

The Verilog-A model has a pd pin. pd above half the supply turns the output off, leaves each IF pin at v_cm_pd behind 1 Mohm and draws idd_pd from vdd. The model bench reads both from an operating point of the block runs with pd high. The first version held the IF pins at the working common mode, 0.9 V, in power-down, against the transistors' 1.66 to 1.85 V, so v_cm_pd was added. In a model run at tt on the tree after the review mends, idd_pd is 0.192 mA and v_cm_pd 1.669 V (the mean of 1.658 and 1.680 V with the mode pins set either way). That run's model deck, rerun by hand with pd high, drew 0.345 mW with the IF pins at 1.669 V and no IF at 1.9 GHz in either mode. No row checks the model in power-down.

### Problems met

- pd_settle first read 301 ns at tt. Its window also held the mode pins' change inside power-down, and the hl edge's gate charge flowed into vss_core for a nanosecond, above 1% of the prior tail. That is displacement current, not a tail. The 500 ns window now closes before the mode pins change, and the tail after they change is printed on its own (residue_pins).
- The powerdown bench lost its high-linearity figure at `reset`, which opens a new plot, and ngspice stopped. The figure now crosses in a string variable, as in the tail bench.
- The model's mismatch deck shares the block wiring, which now names pd_level, but not its parameter line, so ngspice stopped at sample 1 and the bench failed. The parameter is in both decks, and a test checks the block deck.
- A review of the change, by reading only, found that the mode bench could pass an edge slower than its window. The power-down window's fallback figure was 500 ns, which the row's limit passes, so it is now 1000 ns. Each wake and mode edge was read against the end of its own 300 ns window, so an edge with a 150 ns time constant would read about 280 ns and pass, while it takes about 690 ns to come within 1%. The bench now compares each mode's two final readings (after the wake and after the mode edge into it), and sets the figure past the limit if they differ by more than 1%. They agree within 5e-6 at tt. The same review found that the headroom bench still took the pfet outputs' source-drain voltage from vdd rather than from the head switch's common source, 0.785 V against the true 0.753 V at ss_cold, and the bias comment that quoted it.
- The noise bench wires the bias itself and was missed: its first CI run (b845a48) left the stretch row nf_dsb not measured, which a stretch row does not gate. e5eaa59 gives it pd; nf_dsb is 17.01 dB at tt again.

### CI

`bash .ci/run` in a fresh clone of b845a48, beside a read-only copy of the shared folder, with an empty HOME and nothing else running on the machine of 8 cores (Intel Xeon, 2.60 GHz) of the earlier runs, passed in 17 min 32 s, with `make check` at 1,049 s of wall time and 83.8 core-minutes (4,995 s user plus 34 s system), the whole mixer's rows at 590 s and its faults at 354 s. Every configuration ended SIGNOFF PASS, and the four planted faults were caught: power_lp at 23.09 mW under follower_finger_on_lp, model_gain at 4.95 to 7.68 dB under small_rf_coupling, power_pd at 0.808 mW under pd_branch_left_on, and the core's miswired quarter by LVS. The reference run (`signoff sim signoff/upmix.toml convert --corner tt -j 1` in the same clone) took 29.9 s of CPU, about 40 minutes after CI with nothing else running. CPU is within the spread of the runs of ee13f53 and 3b1779c (82.7 and 88.9 core-minutes). The faults' wall time grew from 188 to 354 s because signoff gives each of three faults two jobs, so the model fault's four corners ran two at a time. That run left nf_dsb unmeasured, as said above.

`bash .ci/run` in a fresh clone of 2e2a101 (the documents, the noise bench's pd, so that its four runs of about 17 s each came back, and the powerdown bench's saved vectors) ran in the same way and passed in 22 min 31 s, with `make check` at 1,347 s of wall time and 103.8 core-minutes (6,175 s user plus 51 s system), rows 719 s and faults 482 s, every configuration SIGNOFF PASS and the four faults caught. A reading-only review ran beside it and used little CPU. The reference run right after it took 43.2 s of CPU against 29.9 s after b845a48's run, so the machine ran about 1.44 times slower than before, and nearly all of CI's 24% more CPU is the machine's.

`bash .ci/run` in a fresh clone of 830c227 (the review mends) passed in 20 min 58 s, with `make check` at 1,255 s of wall time and 106.9 core-minutes (6,367 s user plus 46 s system), rows 748 s and faults 392 s, every configuration SIGNOFF PASS and the four faults caught with the same figures. Its reference run right after took 26.3 s, the fastest recorded, while every bench of the run took 1.1 to 2 times the wall time of the same bench in b845a48's run (convert at tt 54 s against 26 s, iip3 at tt 432 s against 338 s). The machine's speed changed within the run.

`make check` of 9784c4e and of 830c227 then ran side by side in fresh clones on the same machine, each with an empty HOME and nothing else running, from `/usr/bin/time -f '%U %S %e' make check`. Both ended every configuration SIGNOFF PASS.

| Tree | Wall time | CPU | Whole mixer: rows, faults |
|---|---|---|---|
| 9784c4e | 1,511 s | 96.9 core-minutes (5,775 s user, 42 s system) | 1,173 s, 227 s |
| 830c227 | 1,702 s | 97.5 core-minutes (5,808 s user, 44 s system) | 1,168 s, 423 s |

Under the same load the power-down pin costs 0.6% of CPU. The longer mode bench, the powerdown bench and the third fault are small against the LO transients. The wall time grew with the third fault, whose model corners run two at a time, and 830c227 ran alone for its last three minutes.

After one comment of the bias netlist changed (11c8c4f), `bash .ci/run` ran once more in a fresh clone beside a read-only copy of the shared folder with an empty HOME and passed in 20 min 3 s, with `make check` at 1,200 s of wall time and 101.6 core-minutes (6,056 s user plus 42 s system), rows 713 s and faults 370 s. Every configuration ended SIGNOFF PASS and the four faults were caught with the same figures. Its reference run right after took 29.7 s of CPU.

## Whole macro drawn

The coupling network left the bias block for a leaf of its own, upmix_input, which sits between the pins and the core's gates and is fed from the two divider nodes rfb and lob. upmix_bias keeps the iref diode, the channel's branch and the two dividers with their replicas. upmix_channel joins input, core, load and followers, upmix_ip is the macro (the bias and one channel), and upmix holds the macro with its two coils and the follower wells' junction excess, with the pins it had. Every block is drawn, each by its own short Magic script, and layout/upmix_ip.tcl places them from their GDS and draws the straps between them. The macro carries no estimated wire loads, because its wiring is drawn and extracted.

### Input network

layout/upmix_input.tcl draws the network in 84.5 by 107.4 um (9,066 um^2 as signoff reports it). The kit's MIM generator stops at 30 um a side, so each 4 pF RF capacitor is three parallel 22.5 by 30 um units (2,025 um^2, as the 45 um square of the schematic was) and each 2 pF LO capacitor three 11.02 by 30 um units, so that the LO column stands as tall as the RF one. Each half has its RF column outside and its LO column inside, with the top plates on the pins along the block's top edge and the four feed resistors in one row below, their guard rings tapping vss. The n half is the mirror image of the p half. Only the pads of the shared feeds rfb and lob differ, one either side of the centre line.

Magic extracts 41.3 fF from each RF gate net to vss and 22.5 fF from each LO gate net, and between the plates it adds 180.6 fF to each RF capacitor and 93.2 fF to each LO capacitor (metal 4 over metal 3 under the capacitor layer, about 4.5%, the artefact of the section on the drawn load). A log net couples 2.8 fF to the rfg net of its own half and 3.4 fF to the other log net. The three units have more edge than the square, so each RF capacitor is 4.11 pF at tt against 4.08 pF (2 fF/um^2 of area and 0.19 fF/um of edge, the kit's generator figures), and the model's coupling capacitor follows. Its own configuration, with only the input network drawn and the other blocks as schematics, gave function_input between -0.13 dB (ff_hot) and 2.44 dB (ss_cold) in the CI run of b468c94.

### Bias

layout/upmix_bias.tcl draws the bias in 47.5 by 66.0 um (3,135 um^2). The reference diode and the nfet output sit side by side at one orientation. The pfet diode and its two outputs are one row of ten 30 um fingers at L 2 um on one source (drains in the order T F D F T, so the three share a centre), with the head switch beside the row as one 32 um finger. The RF replica lies between the two resistors of its divider in one column, and the LO replica sits in its own isolated p-well, its body on its source, beside the upper LO resistor. Every port is a metal3 pad on the block's edge with nothing of the block above it, and the internal nets phead and pgate carry labels so that the headroom bench can probe them. Its own configuration gave function_bias between -0.08 dB (ff_hot) and 2.49 dB (ss_cold) in the same run. The extracted bias took 10.9 s of CPU for the convert bench at tt, against 9.5 s for its schematic.

### Macro

layout/upmix_ip.tcl builds the schematic's hierarchy: a cell upmix_channel holds xinput, xcore, xload and xfol, and the top cell upmix_ip holds xbias and xchan. The core sits at the centre with the input network above it on its centre line, the load and the followers turned onto the tank pair's mirror line to the core's right, and the bias below the followers. The macro is 176.5 by 295.6 um (52,176 um^2). Its pins sit on the edges (README, Layout), vdd and the grounds run as wide straps on metal 4 and metal 5, and Magic writes the LEF abstract build/lef/upmix_ip.lef with each pin on its top metal. No leaf needed an access pad.

The tank straps, the IF legs, the pins and the LO gate straps are mirror images. The RF gate straps are not: every path from the input's right-hand rfg_n pad to the core's rfg_n spine from that side would cross the tank straps, so both come down the core's left side and rfg_n crosses log_p and log_n once each on metal 5 with the same drawn overlap, so that the two LO phases nearly cancel on it. Against the leaves the macro's extraction adds 0.74 fF from rfg_n to log_p and 0.85 fF to log_n, 0.36 fF from rfg_n to out_n and 0.02 fF to out_p, and almost nothing to rfg_p. No gate strap overlaps a tank or IF strap, no strap runs over a capacitor of the load or of the input (tests/ip_layout.test checks the first), and the LO-to-tank coupling of the macro is within 0.08 fF of the core's alone.

The core's ground is vss_core, and its tap ring and the other blocks' rings tap one substrate, which Magic's extraction would join into one net. The substrate-isolation marker (81/53) covers the core, with holes at its deep n-wells, so LVS keeps vss and vss_core apart. The flat extraction of the macro holds 202 devices (161 nfet, 11 pfet, 14 MIM units and 16 resistors) and 251 coupling capacitors, with 2,795 fF of wiring in all. signoff/upmix_ip.toml judges it alone (DRC in both decks, LVS, extraction, the LEF and function_ip at every corner), and signoff/upmix.toml lists it with its layout, so every bench that instantiates the mixer simulates the macro's flat extraction, wiring included. The extracted convert bench at tt took 32.8 s of CPU with the macro flat, against 29.8 s for the same command on the tree of e708ab6 (the leaves with their estimated wire loads), run next on the same machine (CI below).

The macro's wiring lets a little more LO through. In the two-tone spectrum at tt (nominal devices, no mismatch) the LO at the IF reads -56.7 dBV, against -59.5 dBV in the same run on e5eaa59 with the leaves and estimated loads. The extra path was not traced. The 0.11 fF by which rfg_n couples more to log_n than to log_p, and its 0.36 fF to out_n, are the asymmetries that the extraction shows. The leak row's worst mismatch sample is 28.7 dB (sample 1) against 30.1 dB (sample 7) before, 13.7 dB above the specification's 15 dB. The flat netlist orders the devices afresh, so every sample is a new draw and the two worst samples do not compare one to one.

### Benches on the macro

A probe inside the macro is rewritten to its flat name only when the macro's instance sits at the deck's top level, and the harness places it inside upmix. The headroom bench therefore includes benches/macro.sp, which places xip, the coils and the well junctions at the top, and probes v(xip.xchan.xcore.sp) and so on.

The mode bench read the tail as the vss_core current less the reference current delivered to the core (design review, the local-diode finding), through a zero-volt source in the itail line between the bias and the channel. The macro has no such line, so the bench now runs on the macro and reads the vss_core pin, which carries the tail and the core's reference finger. Each 1% band is taken on the pin's final current less 0.11 mA, the most that the finger is delivered at any corner (the tail bench on the core's resistance extraction gave 97.3 to 106.3 uA at the four corners), so no band is wider than 1% of the tail alone. pd_settle divides by the prior state's current less the same 0.11 mA. On the tree that first split the input network out, with the bias and input still schematics, the worst edge at tt read 54.49 ns with bands of 1% of the pin's whole final current and 54.63 ns with the bands above, against 54.8 ns for the old reading in the CI run of b845a48.

The noise bench and the model's block runs must offset or drive the core's gates, which the macro hides, so they place upmix_leaves (spice/upmix_wires.spice), the leaves wired once as the macro wires them, with the input network's gate outputs apart from the core's gates. signoff/upmix.toml therefore also lists every leaf with its layout, as signoff/upmix_core_rc.toml does for the tail bench. The same file holds the wiring between the leaves as ground loads, each the macro's capacitance on that net less the leaves' own, from `signoff extract` of the macro and of each leaf on the tree that first assembled the macro:

| Net | Estimate before | Macro |
|---|---|---|
| rfg_p, rfg_n | 20, 20 fF | 10, 18 fF |
| log_p, log_n | 20, 20 fF | 7, 5 fF |
| out_p, out_n | 30, 30 fF | 16, 14 fF |
| itail, ifol | 20, 20 fF | 8, 13 fF |
| if_p, if_n | 20, 20 fF | 2, 1 fF |

rfb and lob carry about 37 fF each, which a DC bias node does not notice.

The specification asks that schematics be simulated with estimated wire loads. The macro's schematic is the netlist that LVS compares with the drawn macro, where an ideal capacitor fails, so it holds none. The rows of signoff/upmix.toml run on the macro's extraction and are not affected. Where the macro runs as a schematic, the nets between the blocks carry no wiring at all: in each block's own configuration (its function row, with the other blocks as schematics), in signoff/upmix_core_rc.toml (DC currents, which wiring capacitance does not move), in the design configurations and in any run with `--schematic`. Those runs depart from the specification's rule, and the datasheet lists it as not covered. The tank nets carry half the estimated wiring, so the tank moved up. With the quad balanced and the LO static, an AC scan of the tank (a scratch deck, not committed) peaked at 1.9609 GHz on the macro and 1.9634 GHz on the leaves with the loads above, so the loads stand for the macro's wiring within 2.5 MHz. The noise bench then read the frozen-quad peak at 1.9159 GHz with 18.45 um tank capacitors. The capacitors went to 18.65 um a side, which read 1.9013 GHz (`signoff sim signoff/upmix.toml noise --corner tt`). The balanced scan peaks about 60 MHz above the frozen one, because a half-on switch pair loads the tank less than one fully on, so the frozen reading stays the measure of the centre.

### Faults

small_rf_coupling now makes the RF capacitors ten times too small in both spice/upmix_input.spice and the input network's plan (layout/input_plan.tcl), and pd_branch_left_on ties the head switch's gate to vss in both the bias schematic and its layout script, each drawn so that LVS still matches. The follower fault could not stay as it was. It gave the follower an lp port and moved its hl port to a stub, and the macro's hl strap would have landed on the moved bar, so the patched macro no longer matched its schematic. The fault now makes its slip one level up: the channel gates the follower's high-linearity switches with lp instead of hl, in spice/upmix_channel.spice and in the macro's straps (layout/ip_plan.tcl), and its patched macro matches. On a patched copy the convert bench at tt drew 23.09 mW in low-power mode, which power_lp catches. Each of the three faults rebuilds the GDS (`make build`) before its row runs. A fault run simulates its one row and runs no LVS, so each patched macro was matched against its patched schematic once by `signoff extract signoff/upmix_ip.toml upmix_ip` in a scratch copy: the follower fault on the tree of e4df75a, the other two on 8508db9.

The first clean-clone CI run of the macro (121c583) caught small_rf_coupling with a model_gain of 90.5 to 92.6 dB, not the 4.95 to 7.68 dB of earlier runs. The narrower units moved the RF column's top pads, while the macro's RF pins stood at the nominal places, so in the patched macro the RF capacitors hung from no pin and the mixer lost all its gain. The input network alone still matched, because its pads moved with its plates, and the fault's run of the models configuration simulated the unmatched extraction, so nothing but the figure showed it. The RF capacitor units now live in the input network's plan, the macro takes its RF and LO pins from that plan's pads, and the fault patches the plan. Its patched macro matches, and the convert bench at tt on it (`signoff sim signoff/upmix.toml convert --corner tt` in the patched copy of 8508db9) gives -3.40 and -3.49 dB in the two modes against 2.20 and 2.08 dB.

### Resistance extraction of the macro

tail_rc stays on the core's resistance extraction. A configuration listing the macro with parasitics "rc" (tried in a scratch copy, not committed) failed in `signoff extract`: Magic's resistance extraction joins vss and vss_core through the substrate in spite of the isolation marker (37 nets in the layout against 38 in the schematic), so neither the tail currents nor the ground drop between the bias and each sink row could be read on the macro. The tail bench also needs the delivered reference current, which the macro gives no place to read. The core's own resistance extraction holds each mode's tail within 2.74% of its reference times the drawn ratio at every corner, and the local reference finger on each sink row's source bus keeps the bias's ground out of the mirror ratio by construction.

### Crossings and headroom on the macro

The crossings were run on the macro with the re-centred tank (`signoff sim signoff/design/upmix_crossings.toml convert iip3 --corner ss_1v98_cold,ff_1v62_hot,tt_cold,tt_hot,ss_low_rc,ff_high_rc -j 5 --out build/crossings_ip` on the tree of e4df75a, whose drawing later commits left unchanged, not timed):

| Crossing | Gain hl | Gain lp | IIP3 hl | IIP3 lp | Power hl | Power lp |
|---|---|---|---|---|---|---|
| ss_1v98_cold | 1.50 dB | 1.83 dB | +8.4 dBm | +4.3 dBm | 42.4 mW | 16.1 mW |
| ff_1v62_hot | 1.36 dB | 0.72 dB | +7.3 dBm | +5.1 dBm | 32.9 mW | 12.6 mW |
| tt_cold | 2.46 dB | 2.38 dB | +6.9 dBm | +3.5 dBm | 37.4 mW | 14.2 mW |
| tt_hot | 1.73 dB | 1.60 dB | +7.3 dBm | +3.8 dBm | 37.9 mW | 14.5 mW |
| ss_low_rc | 2.16 dB | 1.68 dB | +6.0 dBm | +3.3 dBm | 32.6 mW | 12.5 mW |
| ff_high_rc | 0.03 dB | 0.42 dB | +9.4 dBm | +6.0 dBm | 43.2 mW | 16.4 mW |

Every gain and IIP3 limit holds. The weakest high-linearity IIP3 is +6.04 dBm at ss_low_rc, 0.35 dB above the tree of e5eaa59, and low-power IIP3 rose by 0.5 to 0.9 dB at each crossing run. The macro puts 1 to 2 fF of wiring on each IF net where the estimate had 20 fF, which is the likely cause (the design review's IF-net finding), though no run separated it. The weakest gain is 0.03 dB at ff_high_rc, 0.11 dB below e5eaa59. The tank is centred at tt as before, but more of its capacitance is now MIM, which the high-capacitance corner raises, so that crossing's tank sits lower than it did. The power rows apply at typical, 1.8 V and 27 C only.

The headroom bench ran at every corner on the macro (`signoff sim signoff/upmix.toml headroom --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/headroom_ip`, same tree):

| Node or voltage | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sink drain | 0.503 V | 0.368 V | 0.384 V | 0.646 V |
| High-linearity finger drain | 0.472 V | 0.335 V | 0.343 V | 0.612 V |
| RF pair drain-source | 0.376 V | 0.306 V | 0.318 V | 0.451 V |
| LO switch drain-source | 0.859 V | 0.887 V | 0.858 V | 0.818 V |
| Follower sink drain-source | 0.864 V | 0.649 V | 0.672 V | 1.092 V |
| RF gate | 1.449 V | 1.344 V | 1.333 V | 1.550 V |
| RF drain (quad common source) | 0.879 V | 0.674 V | 0.702 V | 1.097 V |
| LO gate | 1.721 V | 1.557 V | 1.555 V | 1.885 V |
| Tank | 1.738 V | 1.561 V | 1.560 V | 1.915 V |
| Core reference output, source-drain from the head switch | 0.961 V | 0.753 V | 0.771 V | 1.173 V |
| nfet output drain (pfet diode gate) | 0.518 V | 0.291 V | 0.396 V | 0.783 V |
| Head switch drop | 26.3 mV | 31.9 mV | 32.4 mV | 23.4 mV |

Each node lies within 0.01 V of the same node in the tables of the sections on headroom on the drawn blocks and on the head switch, so the margins there stand. The reference output's source-drain voltage is read from the head switch's common source, as the review mends of the power-down state made it.

### CI

signoff/upmix.toml lists the macro with its layout only if CI stays under 30 minutes and about 180 core-minutes (design review, the CI-budget finding). `bash .ci/run` in a fresh clone of 121c583, beside a read-only copy of the shared folder, with an empty HOME and nothing else running on the machine of 8 cores of the earlier runs, passed in 24 min 25 s, with `make check` at 1,461 s of wall time and 115.5 core-minutes (6,878 s user plus 52 s system), the whole mixer's rows at 778 s and its faults at 470 s. Every configuration ended SIGNOFF PASS, and the four faults were caught (small_rf_coupling for the wrong reason, as the section on faults above says). The reference run right after took 32.8 s of CPU. The reference bench now simulates the flat macro, so it is heavier than before: the same command on the tree of e708ab6, run next on the same machine, took 29.8 s, as it did after the CI run of 11c8c4f (29.7 s). On one machine speed the macro therefore costs 10% on the reference bench and 14% on CI (115.5 against 101.6 core-minutes). The three new configurations take about 70 s of wall time together (bias 9 s, input network 13 s, macro 46 s from their reports). CI holds both bounds, so the macro replaces the leaves in the whole mixer's configuration. Scaled by 1.14 from the estimate in the README's CI section for the slower machine recorded, it would take about 125 to 140 core-minutes there, which has not been run.

`bash .ci/run` in a fresh clone of b468c94 (the model's 4.11 pF, the mended RF coupling fault and the remade datasheet tables) passed in 24 min 34 s in the same way, with `make check` at 1,470 s of wall time and 117.3 core-minutes (6,987 s user plus 52 s system), rows 808 s and faults 451 s. Every configuration ended SIGNOFF PASS and the four faults were caught: power_lp at 23.09 mW, power_pd at 0.808 mW, model_gain at 4.44 to 7.18 dB under small_rf_coupling, and the core's miswired quarter by LVS. Every row gave the figures of 121c583's run but model_gain, which moved by at most 0.005 dB with the model's capacitor.

`bash .ci/run` in a fresh clone of f6b7fc9 (the vss pin on the macro's edge, the pins' directions and uses in the LEF, the build-time check of the abstract's pins and the review's mends to the documents) passed in 25 min 25 s in the same way, with `make check` at 1,521 s of wall time and 124.1 core-minutes (7,389 s user plus 54 s system), rows 868 s and faults 471 s. Every configuration ended SIGNOFF PASS, the four faults were caught with the figures of b468c94's run, and every row gave the same figures. Its reference run right after took 35.3 s of CPU against 32.8 s after 121c583's run, so the machine ran about 7% slower, which is nearly all of the 7% more CPU.

`bash .ci/run` in a fresh clone of 62c82e9 (the leaves wired once, in upmix_leaves, for the noise bench and the model's block runs) passed in 26 min 25 s in the same way, with `make check` at 1,581 s of wall time and 130.9 core-minutes (7,800 s user plus 56 s system), rows 892 s and faults 462 s. Every configuration ended SIGNOFF PASS, the four faults were caught with the same figures, and every row gave the figures of b468c94's run. Its reference run right after took 40.0 s of CPU against 35.3 s after f6b7fc9's, so the machine ran slower again, and the 5% more CPU is the machine's.
