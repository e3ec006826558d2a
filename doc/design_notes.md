# Design notes

Each entry is a failure met while the first-cut circuit was brought up, with its cause and the fix. Figures come from the schematic (SKY130 models, estimated junction areas and wire loads), run with `signoff sim signoff/upmix.toml BENCH --corner CORNER` unless another run is named.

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

## Crossings on the schematic

The convert and iip3 benches were run once at each crossing that the specification's ranges allow and no locked corner holds, with the p-well junctions in both the core and the followers. The corners are defined in signoff/design/upmix_crossings.toml, which includes the project's configuration and is not run by CI. The command was `signoff sim signoff/design/upmix_crossings.toml convert iip3 --corner ss_1v98_cold,ff_1v62_hot,tt_cold,tt_hot,ss_low_rc,ff_high_rc -j 4 --out build/crossings_sch`, which took 7 min 55 s of CPU.

| Crossing | Process, supply, temperature, passives | Gain hl | Gain lp | IIP3 hl | IIP3 lp | Power hl | Power lp |
|---|---|---|---|---|---|---|---|
| ss_1v98_cold | ss, 1.98 V, 0 C, high | 0.42 dB | 0.76 dB | +10.7 dBm | +6.6 dBm | 42.1 mW | 15.7 mW |
| ff_1v62_hot | ff, 1.62 V, 85 C, low | 1.11 dB | 0.45 dB | +8.8 dBm | +5.1 dBm | 32.7 mW | 12.3 mW |
| tt_cold | tt, 1.8 V, 0 C, typical | 1.90 dB | 1.85 dB | +8.9 dBm | +4.7 dBm | 37.3 mW | 13.9 mW |
| tt_hot | tt, 1.8 V, 85 C, typical | 1.19 dB | 1.05 dB | +9.0 dBm | +5.2 dBm | 37.4 mW | 14.0 mW |
| ss_low_rc | ss, 1.62 V, 85 C, low | 1.88 dB | 1.33 dB | +7.3 dBm | +4.8 dBm | 32.7 mW | 12.3 mW |
| ff_high_rc | ff, 1.98 V, 85 C, high | -0.93 dB | -0.60 dB | +11.4 dBm | +6.7 dBm | 42.2 mW | 15.7 mW |

Every gain and IIP3 limit holds at every crossing. The power rows apply at typical, 1.8 V and 27 C only, so the 42 mW at 1.98 V is no miss. The weakest case is fast transistors with high passives, where the tank sits low in frequency and high resistors degenerate the pair further, which leaves 1.07 dB above the gain limit. At the same corners the schematic at tt gave 1.65 and 1.54 dB of gain and +9.0 and +5.0 dBm of IIP3 in the two modes.
