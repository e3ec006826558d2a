# Upmix measurements

The post script turns the ngspice records of a Gerbera-Upmix bench run into figures. It reads the `wrdata` files that the decks leave in the run folder and prints one figure a line as `name = number`. Other lines it prints (files read, how a decay was found) never contain ` = `.

## Running

You start it from the project root:

```
tclsh measure/post.tcl BENCH ?--option value ...? ?--dir DIR?
```

The records are read from the folder named by `SIGNOFF_DIR`, and `--dir` overrides it. List-valued options are passed as one quoted word, for example `--rf "50e6 450e6 850e6"`.

| Bench | Options (defaults) | Records | Figures |
| --- | --- | --- | --- |
| `convert` | `--rf 50e6 --lo 1.95e9 --period 20e-9` | `convert_hl.dat`, `convert_lp.dat` | `gain_hl_db`, `gain_lp_db`, `gain_db` |
| `iip3` | `--f1 50e6 --f2 75e6 --lo 1.95e9 --period 40e-9 --rsource 100` | `iip3_hl.dat`, `iip3_lp.dat`, `floor_hl.dat`, `floor_lp.dat` | `iip3_hl_low_dbm`, `iip3_hl_high_dbm`, `iip3_hl_dbm`, `floor_hl_db`, then the same for `lp` |
| `leak` | `--rf 50e6 --lo 1.95e9 --period 20e-9` | `leak.dat` | `lo_leak_db` |
| `flatness` | `--rf "50e6 450e6 850e6" --lo "1.95e9 2.35e9 2.75e9" --period 20e-9` | `flat_1.dat` to `flat_N.dat` | `gain_rfNNN_db` per RF point (MHz, three digits), `flatness_db` |
| `states` | `--rf 50e6 --lo 1.95e9 --period 20e-9 --f1 50e6 --f2 75e6 --iip3_period 40e-9 --rsource 100` | `convert_both_high.dat`, `convert_both_low.dat`, `iip3_both_high.dat`, `iip3_both_low.dat`, `floor_both_high.dat`, `floor_both_low.dat` | `gain_both_high_db`, `gain_both_low_db`, `iip3_both_high_dbm`, `iip3_both_low_dbm`, `floor_both_high_db`, `floor_both_low_db` |
| `response` | `--rf` and `--lo` lists of nine points, 50 to 850 MHz with the LO 1.9 GHz above, `--period 20e-9` | `response_hl_050.dat` to `response_lp_850.dat` | `gain_hl_050_db` to `gain_lp_850_db` |
| `stability` | `--kicks "T1 T2"` (required) `--gap 25e-9` | `stability_hl.dat`, `stability_lp.dat` | `decay_hl_diff_db`, `decay_hl_common_db`, `decay_lp_diff_db`, `decay_lp_common_db`, `decay_db` |
| `noise` | `--rf 50e6 --lo 1.95e9 --period 20e-9 --rsource 100` | `noise_gain.dat`, `noise_density.dat` | `conversion_db`, `nf_dsb_db` |

The `states` and `response` benches serve the datasheet and run only from `signoff/design/upmix_datasheet.toml`, outside CI. The states deck prints the power of the two unnamed mode-pin states itself.

If any record of a bench cannot be measured, the script prints the file and the fault on stderr, exits with status 1 and prints no figure for that bench.

## Method

Every spectral figure is the peak amplitude of one DFT bin over the last whole period of the record (`--period`), with a rectangular window. The period must be a whole number of time steps and every frequency a whole number of cycles in it, both within 1e-6, so no leakage correction is needed. Signals are differential (p minus n) unless stated. The IF is the lower sideband, so an RF frequency x is read at |lo - x|.

| Figure | Definition |
| --- | --- |
| `gain_*_db` | 20 log10 of V_if(lo - rf) over V_rf(rf). `gain_db` is the lower mode. |
| `iip3_*_low_dbm` | P_in(fl) + (L(fl) - L(2fl - fh)) / 2 |
| `iip3_*_high_dbm` | P_in(fh) + (L(fh) - L(2fh - fl)) / 2 |
| `iip3_*_dbm` | The lower of the two sides. |
| `floor_*_db` | Two-tone IM3 level of the worse side minus the larger one-tone level at the two IM3 bins. |
| `lo_leak_db` | 20 log10 of V_if(lo - rf) over V_if(lo). |
| `flatness_db` | Largest minus smallest gain over the RF points. |
| `decay_*_db` | Envelope change from 5 ns to 20 ns after a kick. `decay_db` is the largest. |
| `conversion_db` | 20 log10 of V_if(lo - rf) over V_src(rf), the conversion gain A_c from the source EMF. |
| `nf_dsb_db` | 10 log10 of S_out / (2 4kT0 rsource A_c^2), with T0 = 290 K. |

Here fl and fh are the lower and upper tone, so `--f1` and `--f2` can be given in either order. L(x) is the IF level in dBV at |lo - x|. P_in is the available power of the source tone, 10 log10(|V_src|^2 / (8 rsource) / 1 mW), where V_src is the open-circuit differential amplitude at `v(src_p)` and `v(src_n)`.

For `noise` the deck freezes the quad with a DC offset behind the LO feed resistors and writes S_out, the differential output noise density at the IF in V^2/Hz, to `noise_density.dat`. It then removes the offset and repeats the convert bench's high-linearity transient, whose record of `v(src_p)`, `v(src_n)`, `v(if_p)` and `v(if_n)` gives A_c. The factor 2 counts the source noise converted from both sidebands. The figure is an estimate, because a frozen quad leaves out the noise added during the switching transitions and folded in from the LO harmonics.

For `stability` the first kick is read on the differential voltage and the second on the common mode (p + n) / 2. The settled level is the mean over the 2 ns before kick plus gap. The envelope e(t) is the peak deviation from that level over [t, t + 1 ns], and the decay is 20 log10(e(tk + 20 ns) / e(tk + 5 ns)). A growing ring gives a positive figure.

A well-damped tank is already at the simulator floor 5 ns after the kick. When e(tk + 5 ns) is below 1 uV the decay is therefore extrapolated: e is sampled every 0.1 ns, a line is fitted to it in dB from its peak to the first point below 1 uV (at least 5 points), and the slope is scaled to 15 ns. The script prints for each decay whether it was read directly or extrapolated. Note that the figure can jump at the 1 uV threshold, because a direct reading close to it sees the floor at 20 ns.

## Records

A record must have a header line starting with `time`, followed by rows of numbers with one field per column. The time step must be uniform within 1e-6 of the step plus the printed resolution of the time stamps, so decks must `linearize` before `wrdata`. A record shorter than one period, a missing file or column, a non-numeric field, a short row or a frequency off the bin grid is an error.

The density file is what `wrdata` writes from the noise plot: a header `frequency s_out` and exactly one row. Its frequency must be |lo - rf| within 1e-6, and the density must be a positive number.

## Tests

You run the tests with `tclsh tests/all.tcl`. It builds synthetic records with known answers in a temporary folder and runs the post script on them, so no simulator is needed. Tests that are known to fail are listed in `tests/misses.txt` with a reason and do not fail the run.
