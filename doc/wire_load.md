# Wire-load study

On ASAP7 nothing analog is drawn, so no extracted netlist exists, and the wire load on every local net stands for layout. Each net carries cwire, 0.15 fF at every sign-off corner. For this study we doubled every such load to 0.3 fF and ran again every bench that judges a row, at tt, ss and ff, on the second analog core. The model and loop benches measure the blocks again at the doubled loads, so the loop model is re-fitted from the gains measured there, and the loop's codes stay as they are. The first core's study is kept in the project's history (this file at commit f621aa4).

## Runs

| Bench | 1x run | 2x run |
|---|---|---|
| vco, model, loop, mismatch | the CI run of commit 7211a40 (`.ci/run` on a clean clone) | `signoff sim signoff/westrim.toml BENCH --corner C --at cwire=0.3e-15`, one run a bench and corner: vco and model at commit 81f9b99, loop at commit ea6bcf3, mismatch at commit 388355b; the model bench at ss with its DAC sweep's dwell at 26 ns (below) |
| ripple | not in the sign-off run; tt at commit 66c862c (`doc/second_core.md`, "Supply ripple") | not run |

Every block of those commits is the same as in 7211a40, and so are the vco, model and loop benches. The mismatch bench of 388355b read the pump currents before the model bench's change to them; at 1x it gives 47.573 and 15.4 ps both there (CI run of ad76d60) and in 7211a40. The logic rows are RTL figures, which no wire load touches, so they were not run at 2x. The machine was loaded with other simulations during every 2x run, so their CPU figures are not sign-off figures.

The model bench at ss at 2x first stopped in the front end's DAC sweep (`DAC not settled at code 112: 50.4 uV to go`): after its 22 ns dwell a code's extrapolated correction was 50.4 µV, against the 50 µV the sweep allows, since the doubled load slows vbn's settling. The figures below at ss come from the same bench with the dwell at 26 ns in a scratch copy of commit cc1a8c9, whose benches are those of 7211a40; the product bench keeps 22 ns, and `dac_dwell_2x` in `signoff/pending` holds the change.

## Rows of the specification at 1x and 2x

The tables below were written by `benches/wire_table.py` from the `values.csv` files of the runs above. The margin is the distance to the nearer limit, positive when met. A row is read only at the corners the specification names for it.

| Row | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x |
|---|---|---|---|---|---|---|
| vco_low | tt | at most 2.5 GHz | 1.413 | 1.412 | 1.087 | 1.088 |
| vco_low | ss | at most 2.5 GHz | 1.063 | 1.062 | 1.437 | 1.438 |
| vco_low | ff | at most 2.5 GHz | 2.115 | 2.113 | 0.3845 | 0.3867 |
| vco_high | tt | at least 4 GHz | 6.45 | 6.381 | 2.45 | 2.381 |
| vco_high | ss | at least 4 GHz | 4.55 | 4.507 | 0.5504 | 0.5072 |
| vco_high | ff | at least 4 GHz | 9.609 | 9.494 | 5.609 | 5.494 |
| band_overlap | tt | at least 5 % | 22.96 | 23.34 | 17.96 | 18.34 |
| band_overlap | ss | at least 5 % | 15.22 | 15.54 | 10.22 | 10.54 |
| band_overlap | ff | at least 5 % | 27.35 | 27.8 | 22.35 | 22.8 |
| pushing | tt | at most 0.3 %/% | 0.0225 | 0.0223 | 0.2775 | 0.2777 |
| pushing | ss | at most 0.3 %/% | 0.0514 | 0.0513 | 0.2486 | 0.2487 |
| pushing | ff | at most 0.3 %/% | 0.0181 | 0.0192 | 0.2819 | 0.2808 |
| lock_tt | tt | at most 10 ps | 3.384 | 3.263 | 6.616 | 6.737 |
| lock | tt | at most 10 ps | 3.384 | 3.263 | 6.616 | 6.737 |
| lock | ss | at most 10 ps | 1.332 | 0.825 | 8.668 | 9.175 |
| lock | ff | at most 10 ps | 3.191 | 3.387 | 6.809 | 6.613 |
| lock_count | tt | at most 0  | 0 | 0 | 0 | 0 |
| lock_count | ss | at most 0  | 0 | 0 | 0 | 0 |
| lock_count | ff | at most 0  | 0 | 0 | 0 | 0 |
| lock_sign | tt | at most 0  | 0 | 0 | 0 | 0 |
| lock_sign | ss | at most 0  | 0 | 0 | 0 | 0 |
| lock_sign | ff | at most 0  | 0 | 0 | 0 | 0 |
| agreement | tt | at most 20 % | 7.32 | 6.29 | 12.68 | 13.71 |
| agreement | ss | at most 20 % | 6.38 | 5.83 | 13.62 | 14.17 |
| agreement | ff | at most 20 % | 6.59 | 6.12 | 13.41 | 13.88 |
| bandwidth | tt | at least 5, at most 20 MHz | 9.375 | 9.423 | 4.375 | 4.423 |
| bandwidth | ss | at least 5, at most 20 MHz | 5.475 | 5.412 | 0.4753 | 0.4117 |
| bandwidth | ff | at least 5, at most 20 MHz | 15.73 | 15.76 | 4.268 | 4.242 |
| phase_margin | tt | at least 50 deg | 59.23 | 59.14 | 9.227 | 9.136 |
| phase_margin | ss | at least 50 deg | 52.5 | 50.6 | 2.5 | 0.6015 |
| phase_margin | ff | at least 50 deg | 52.23 | 52.22 | 2.235 | 2.219 |
| jitter | ss | at most 5 ps | 2.908 | 2.926 | 2.092 | 2.074 |
| relock | tt | at most 1000 ns | 380 | 384 | 620 | 616 |
| relock | ss | at most 1000 ns | 540 | 548 | 460 | 452 |
| relock | ff | at most 1000 ns | 324 | 324 | 676 | 676 |
| monitor_3ps | tt | at most 25 % | 4.379 | 5.206 | 20.62 | 19.79 |
| monitor_3ps | ss | at most 25 % | 8.075 | 4.718 | 16.92 | 20.28 |
| monitor_3ps | ff | at most 25 % | 5.329 | 5.039 | 19.67 | 19.96 |
| monitor_8ps | tt | at most 25 % | 4.719 | 5.733 | 20.28 | 19.27 |
| monitor_8ps | ss | at most 25 % | 5.679 | 6.213 | 19.32 | 18.79 |
| monitor_8ps | ff | at most 25 % | 4.247 | 4.912 | 20.75 | 20.09 |
| trim_optimum (stretch) | tt | at most 10 % | 0.6996 | 1.422 | 9.3 | 8.578 |
| trim_optimum (stretch) | ss | at most 10 % | 0 | 0.7737 | 10 | 9.226 |
| trim_optimum (stretch) | ff | at most 10 % | 0 | 0 | 10 | 10 |
| delay_step (stretch) | tt | none ps | 0.5836 | 0.6754 | no limit | no limit |
| delay_step (stretch) | ss | none ps | 0.659 | 0.7758 | no limit | no limit |
| delay_step (stretch) | ff | none ps | 0.5115 | 0.5806 | no limit | no limit |
| comparator_window (stretch) | tt | none ps | 0.07137 | 0.06699 | no limit | no limit |
| comparator_window (stretch) | ss | none ps | 0.1829 | 0.1494 | no limit | no limit |
| comparator_window (stretch) | ff | none ps | 0.03528 | 0.02957 | no limit | no limit |
| comparator_offset (stretch) | tt | none ps | 3.64 | 4.17 | no limit | no limit |
| comparator_offset (stretch) | ss | none ps | 5.566 | 5.706 | no limit | no limit |
| comparator_offset (stretch) | ff | none ps | 2.468 | 2.694 | no limit | no limit |
| logic_bench | tt | at most 0  | 0 | not run | 0 | not run |
| logic_cases | tt | at least 8  | 25 | not run | 17 | not run |
| logic_reset | tt | at most 0  | 0 | not run | 0 | not run |

## Project rows at 1x and 2x

| Row | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x |
|---|---|---|---|---|---|---|
| div_chain | tt | at most 0  | 0 | 0 | 0 | 0 |
| div_chain | ss | at most 0  | 0 | 0 | 0 | 0 |
| div_chain | ff | at most 0  | 0 | 0 | 0 | 0 |
| kv_4g | tt | at most 12 GHz/V | 9.418 | 9.423 | 2.582 | 2.577 |
| kv_4g | ss | at most 12 GHz/V | 7.056 | 7.03 | 4.944 | 4.97 |
| kv_4g | ff | at most 12 GHz/V | 11.5 | 11.51 | 0.499 | 0.492 |
| control_noise | ss | at most 2 ps | 1.56 | 1.569 | 0.4398 | 0.4314 |
| jitter_tt_ff | tt | at most 5 ps | 2.224 | 2.212 | 2.776 | 2.788 |
| jitter_tt_ff | ff | at most 5 ps | 1.573 | 1.564 | 3.427 | 3.436 |
| jitter_ss_margin | ss | at most 4 ps | 2.908 | 2.926 | 1.092 | 1.074 |
| pump_balance | tt | at most 1 ps | 1.756 | 2.305 | -0.7561 | -1.305 |
| pump_balance | ss | at most 1 ps | 1.69 | 2.144 | -0.6901 | -1.144 |
| pump_balance | ff | at most 1 ps | 0.5173 | 0.7626 | 0.4827 | 0.2374 |
| pump_balance_spread | tt | at most 15 ps | 47.57 | 54.09 | -32.57 | -39.09 |
| lock_window_margin | tt | at least 0 ps | 15.4 | 42.9 | 15.4 | 42.9 |

The logic rows are RTL figures and were not run at 2x.

## What moved

Every row met at 1x is still met at 2x, at every corner. The rows that miss at 1x, pump_balance and pump_balance_spread, miss by more at 2x and stand in `signoff/pending`.

- **Oscillator.** Band 0's fast end falls by 1.1% at tt and 1.2% at ff and by 0.9% at ss, where vco_high keeps 0.51 GHz of margin. Band overlap, pushing and Kv at 4.0 GHz hardly move; Kv at ff stays at 11.51 GHz/V against 12.
- **Loop model at ss.** The least bandwidth falls from 5.48 to 5.41 MHz and the least phase margin from 52.50 to 50.60 degrees, at N = 16 and ICP2_MIN; the margin is then 0.60 degrees, the thinnest of the study. The loop is re-fitted from the gains measured at 2x; which block's load moves the margin most was not traced.
- **Loop on transistors.** The settling run's final error moves from 3.38 to 3.26 ps at tt, from 1.33 to 0.83 ps at ss and from 3.19 to 3.39 ps at ff; no count or sign error at any corner, and agreement stays within 6.3 to 7.3%.
- **Monitor.** The delay step grows by 14 to 18% (0.584 to 0.675 ps at tt, 0.659 to 0.776 ps at ss), still under the 0.8 ps of design review R6, and the comparator offset by 3 to 15%. Both monitor rows hold with at least 18.8 points of margin.
- **Pumps.** The balance at zero mismatch moves from 1.76 to 2.31 ps at tt and from 1.69 to 2.14 ps at ss, and the 3σ spread from 47.6 to 54.1 ps. lock_det's quiet window grows with the load on its delay line, so its margin over the spread rises from 15.4 to 42.9 ps.

## Not run at 2x

- The ripple bench, which ran outside the sign-off run for its cost when this study was made (`doc/second_core.md`, "Supply ripple"). The ripple_jitter row has no 2x figure.
- Every change since commit 7211a40: the band plates' ties, the pumps' start boost and gated code switches, the ripple bench in the sign-off run, the cp_start deck and the mismatch bench's 30 seeds. The figures above are those of the second core before these changes; the study has not run again on them (`wire_load_rerun` in `signoff/pending`).
- The logic rows, as above.
