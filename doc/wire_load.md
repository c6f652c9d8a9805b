# Wire-load study

This study ran on the first analog core. It has not run again on the second core, which replaced it in `spice/` at commit 1821439 (`crossings_second_core` in `signoff/pending`).

On ASAP7 nothing analog is drawn, so no extracted netlist exists, and the wire load on every local net stands for layout. Each net carries cwire, 0.15 fF at every sign-off corner. For this study we doubled every such load to 0.3 fF and ran again every bench that judges a row, at tt, ss and ff. The model and loop benches measure the blocks again at the doubled loads, so the loop model is re-fitted from the gains measured there, and the loop's codes stay as they are.

## Runs

| Bench | 1x run | 2x run |
|---|---|---|
| vco, loop, model, logic | the CI run of commit a9a61aa (`.ci/run` on a clean clone) | `signoff sim signoff/westrim.toml BENCH --corner C --at cwire=0.3e-15`, one run a bench and corner, made while this work was under way: vco and loop with the benches of commit 303c0a1, model with those of commit 8a25b7e. Every block and the vco and loop benches are the same in a9a61aa, and its model bench differs only in the trim (below) |
| ripple | not run (see below) | not run |

The logic rows are RTL figures, which no wire load touches, so they were not run at 2x. The machine was loaded with other simulations during every 2x run, so their CPU figures are not sign-off figures.

## Rows at 1x and 2x

The table below was written by `benches/wire_table.py` from the `values.csv` files of the runs above. The margin is the distance to the nearer limit, positive when the row is met. A row is read only at the corners the specification names for it.

| Row | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x |
|---|---|---|---|---|---|---|
| vco_low | tt | at most 2.5 GHz | 0.9991 | 0.9974 | 1.501 | 1.503 |
| vco_low | ss | at most 2.5 GHz | 1.213 | 1.211 | 1.287 | 1.289 |
| vco_low | ff | at most 2.5 GHz | 0.8186 | 0.8172 | 1.681 | 1.683 |
| vco_high | tt | at least 4 GHz | 7.941 | 7.848 | 3.941 | 3.848 |
| vco_high | ss | at least 4 GHz | 5.132 | 5.078 | 1.132 | 1.078 |
| vco_high | ff | at least 4 GHz | 12.41 | 12.25 | 8.409 | 8.246 |
| band_overlap | tt | at least 5 % | 126.9 | 127 | 121.9 | 122 |
| band_overlap | ss | at least 5 % | 84.3 | 84.47 | 79.3 | 79.47 |
| band_overlap | ff | at least 5 % | 158 | 158.2 | 153 | 153.2 |
| pushing | tt | at most 0.3 %/% | 0.0744 | 0.0744 | 0.2256 | 0.2256 |
| pushing | ss | at most 0.3 %/% | 0.0871 | 0.0864 | 0.2129 | 0.2136 |
| pushing | ff | at most 0.3 %/% | 0.0813 | 0.0803 | 0.2187 | 0.2197 |
| lock_tt | tt | at most 10 ps | 3.718 | not run | 6.282 | not run |
| lock | tt | at most 10 ps | 3.718 | not run | 6.282 | not run |
| lock | ss | at most 10 ps | 3.083 | 2.551 | 6.917 | 7.449 |
| lock | ff | at most 10 ps | 2.218 | 1.769 | 7.782 | 8.231 |
| lock_count | tt | at most 0  | 0 | not run | 0 | not run |
| lock_count | ss | at most 0  | 0 | 0 | 0 | 0 |
| lock_count | ff | at most 0  | 0 | 0 | 0 | 0 |
| lock_sign | tt | at most 0  | 0 | not run | 0 | not run |
| lock_sign | ss | at most 0  | 0 | 0 | 0 | 0 |
| lock_sign | ff | at most 0  | 0 | 0 | 0 | 0 |
| agreement | tt | at most 20 % | 2.84 | not run | 17.16 | not run |
| agreement | ss | at most 20 % | 0.98 | 2.16 | 19.02 | 17.84 |
| agreement | ff | at most 20 % | 8.19 | 5.94 | 11.81 | 14.06 |
| bandwidth | tt | at least 5, at most 20 MHz | 6.052 | 6.049 | 1.052 | 1.049 |
| bandwidth | ss | at least 5, at most 20 MHz | 5.536 | 5.525 | 0.5356 | 0.5249 |
| bandwidth | ff | at least 5, at most 20 MHz | 6.937 | 6.82 | 1.937 | 1.82 |
| phase_margin | tt | at least 50 deg | 64.26 | 64.1 | 14.26 | 14.1 |
| phase_margin | ss | at least 50 deg | 68.03 | 68.12 | 18.03 | 18.12 |
| phase_margin | ff | at least 50 deg | 53.05 | 52.96 | 3.046 | 2.956 |
| relock | tt | at most 1000 ns | 576 | 588 | 424 | 412 |
| relock | ss | at most 1000 ns | 628 | 612 | 372 | 388 |
| relock | ff | at most 1000 ns | 496 | 488 | 504 | 512 |
| monitor_3ps | tt | at most 25 % | 5.633 | 4.777 | 19.37 | 20.22 |
| monitor_3ps | ss | at most 25 % | 7.075 | 7.537 | 17.93 | 17.46 |
| monitor_3ps | ff | at most 25 % | 3.709 | 5.656 | 21.29 | 19.34 |
| monitor_8ps | tt | at most 25 % | 5.282 | 7.22 | 19.72 | 17.78 |
| monitor_8ps | ss | at most 25 % | 5.135 | 5.538 | 19.87 | 19.46 |
| monitor_8ps | ff | at most 25 % | 4.075 | 3.376 | 20.92 | 21.62 |
| delay_step (stretch) | tt | none ps | 0.5341 | 0.6262 | no limit | no limit |
| delay_step (stretch) | ss | none ps | 0.5858 | 0.7066 | no limit | no limit |
| delay_step (stretch) | ff | none ps | 0.479 | 0.5463 | no limit | no limit |
| comparator_window (stretch) | tt | none ps | 0.1128 | 0.08817 | no limit | no limit |
| comparator_window (stretch) | ss | none ps | 0.2834 | 0.1934 | no limit | no limit |
| comparator_window (stretch) | ff | none ps | 0.05669 | 0.03814 | no limit | no limit |
| comparator_offset (stretch) | tt | none ps | 3.225 | 3.568 | no limit | no limit |
| comparator_offset (stretch) | ss | none ps | 4.996 | 5.738 | no limit | no limit |
| comparator_offset (stretch) | ff | none ps | 2.117 | 2.531 | no limit | no limit |
| logic_bench | tt | at most 0  | 0 | not run | 0 | not run |
| logic_cases | tt | at least 8  | 25 | not run | 17 | not run |
| logic_reset | tt | at most 0  | 0 | not run | 0 | not run |

## Rows given apart from the table

| Row | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x | Run at 2x |
|---|---|---|---|---|---|---|---|
| lock_tt, lock | tt | at most 10 ps | 3.718 | 4.528 | 6.282 | 5.472 | the settling run of the tt loop bench at 2x; its ten-cycle run did not finish |
| lock_count, lock_sign, agreement | tt | 0, 0, at most 20% | 0, 0, 2.84 | not run | | | the tt loop bench at 2x was stopped by its 90-minute time-out twice, on a machine loaded with other runs, in its ten-cycle run |
| jitter | ss | at most 5 ps | 4.911 | 4.874 | 0.089 | 0.126 | the trim study (`model/trim.py`, seed 1, no sweep, as the model bench runs it) on the budget tables of the ss model bench run at 2x; 1x from the CI run |
| trim_optimum (stretch) | tt, ss, ff | at most 10% | 0.70, 2.69, 0.71 | 2.15, 0.00, 1.43 | | | the same study at each corner |

The model bench runs at 2x were made before the trim's change to eight codes of patience, so their own jitter and trim_optimum figures (5.94 ps at ss, trim ending at the nominal code) are the old trim's. The trim study above repeats only the trim on the tables those runs wrote, which the change does not touch.

## What moved

The wire loads move little, because the kit's device capacitances are several times 0.15 fF at every net the loop relies on.

| Figure at N = 16 | tt 1x, 2x | ss 1x, 2x | ff 1x, 2x |
|---|---|---|---|
| Kv (GHz/V) | 31.99, 31.70 | 17.50, 17.33 | 51.45, 52.21 |
| Kp/Kv | 0.380, 0.380 | 0.432, 0.433 | 0.338, 0.343 |
| bias pole (MHz) | 88.0, 88.7 | 63.7, 64.6 | 137.8, 132.3 |
| icp2 unit at the locked vbn (µA) | 0.353, 0.358 | 0.472, 0.481 | 0.317, 0.295 |
| ring phase noise at 1 MHz (dBc/Hz) | −83.2, −83.3 | −83.2, −83.3 | −82.5, −82.3 |
| control-path jitter at code 41 (ps) | 6.47, 6.40 | 5.59, 5.55 | 7.55, 7.79 |
| comparator window (ps rms) | 0.113, 0.088 | 0.283, 0.193 | 0.057, 0.038 |

The top band's fast end falls by 1.2% at tt and 1.0% at ss, and the least overlap and pushing hardly change. The monitor's delay step grows by 14 to 21% (0.534 to 0.626 ps at tt, 0.586 to 0.707 ps at ss), still inside the 0.8 ps that design review R6 allows, and the comparator offset grows by 11 to 20%, which widens the miss that `comparator_offset` already records. The loop's bandwidth and margin move by under 2%. The settling run's final error moves from 3.72 to 4.53 ps at tt, from 3.08 to 2.55 ps at ss and from 2.22 to 1.77 ps at ff.

One bench failed at 2x before it was mended. At ss the model bench stopped in the comparator offset trials, because one bisection trial sat so close to the flip that the sense amplifier was still balanced at the end of the trial. The front end now takes such a trial as the flip (`doc/failures.md`); at 1x no trial hung, so no 1x figure changed.

## Not run at 2x

- The ripple bench, which runs outside the sign-off run for its cost (93 CPU minutes at tt) and has passed its own ripple-off check at 1x only at tt. The ripple_jitter row has no 2x figure.
- The tt ten-cycle run of the loop bench, as above.
