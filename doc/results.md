# Results by run

This note holds the first analog core's runs, which the second core replaced in `spice/` at commit 1821439. The second core's figures and their runs are in `doc/second_core.md` and the README.

Each figure names the run that made it. "All-corner run" is `signoff sim signoff/westrim.toml BENCH` with no corner given, which runs the bench at tt, ss and ff side by side on the files of its time. "Transistors" means the ASAP7 schematic with wire loads, "settling run" the loop bench's run with the Verilog-A oscillator and XSPICE dividers and every other loop block on transistors, and "model" the fitted behavioural loop and its equations.

## Loop

| Row or figure | Limit | tt | ss | ff | Run | Kind |
|---|---|---|---|---|---|---|
| lock_tt, lock: largest phase error, last 20 of 180, 214 and 139 cycles after the 50 ps step (ps) | at most 10 | 3.718 | 3.083 | 2.218 | CI run, settling run | settling run |
| error drift over the last 20 cycles (ps) | | −0.196 | 0.000 | −0.011 | same | settling run |
| settling to 10 ps after the step (ns) | | 172 | 28 | 248 | same | settling run |
| lock_count: cycles of the ten-cycle run with a wrong count | 0 | 0 | 0 | 0 | CI run, ten-cycle run | transistors, loop-alone core |
| lock_sign: cycles over 2 ps with wrong-sign charge on C1 | 0 | 0 | 0 | 0 | same | transistors, loop-alone core |
| agreement: largest per-cycle difference, model against the ten-cycle run, share of the step (%) | at most 20 | 1.90 | 1.68 | 8.37 | same, with the model deck's step | model against transistors |
| agreement at ICP2_MIN (27) and ICP2_MAX (63) (%) | at most 20 | 3.56, 3.83 | 1.95, 1.37 | 8.29, 7.47 | `make agreement-trim-ends` from each sign-off loop run | model against transistors |
| ten-cycle run: first and tenth compared error (ps) | | 50.06, 7.06 | 49.51, 9.62 | 49.90, 8.43 | CI run | transistors, loop-alone core |
| ten-cycle run: ring's frequency error when free, C1 trims (%, mV) | | −0.160; −0.200, +0.007 | −0.939; −2.145, +0.092 | −0.581; −0.452 | sign-off loop runs | transistors, whole deck |
| whole-deck long run (`make lock-long`): largest error over the last 20 compared cycles reached (ps) | | 1.84 after 97 of 180 cycles, within 10 ps from 160 ns | 56.5 after 100 of 220 cycles, still pulling in | 84.2 after 49 of 145 cycles, still pulling in | long runs, stopped at 413, 426 and 220 ns | transistors, whole deck |

"CI run" is the run of `.ci/run` on a clean clone of commit 640972c with an empty HOME, whose `signoff run` ran the loop bench at the three corners and ended SIGNOFF OPEN; its settling runs give the same figures as those of commit 1b545ae, and its ten-cycle runs are on the loop-alone core. "Sign-off loop runs" are `signoff sim signoff/westrim.toml loop --corner C` on the files of commit 1b545ae, one a corner; the C1 trim figures, which sign-off does not keep, come from them, as do the figures at the trim ends below, which ran on the whole deck. The settling run starts at the fitted preset, takes the 50 ps step after four cycles and runs 10/wn plus 20 compared cycles (fn 2.50 MHz and damping 1.21 at tt). At tt and ss its error stays within 6 ps over the four lead cycles. At ff its error runs from −44 to −146 ps over the four lead cycles, so the step comes at −134 ps, and the error comes within 10 ps 248 ns later; we have not traced that drift, which the ff settling run of the previous CI run showed too.

The ten-cycle run of the whole transistor deck is one staged run in ngspice's pipe mode, started from the settling run's final C1 voltage. The deck runs free with the PFD in reset to 30 ns, by which time vbp has settled from wake. The bench then trims C1, up to twice, by a 1 ns current pulse sized from the measured fb period over Kv, since the whole deck's ring runs 0.16 to 0.87% off the fitted oscillator at the same control. Each trim is measured one fb period, 6 ns after it. The reference train and the PFD's release are then set by `alter`, 50 ps ahead of the fb edge that the trimmed period gives. The whole deck runs at a 2, 4 and 1.5 ps maximum step (tt, ss, ff), each with one retry at 1, 2 and 1 ps.

The ten-cycle run's deck is the loop-alone core (`loop_core` in `benches/core_deck.py`): westrim_core without the monitor's coarse line, fine lines and comparators, 279 of its 897 devices, which idle in mission mode. The monitor's devices with a terminal on a loop net stay as the loads they are, with the wire loads of their outputs: the coarse line's input inverter on ref_buf and each comparator's input inverter on clk_out. The comparators' clock inputs hang on the fine lines and leave with them. The deck writer takes these devices from the netlist of the run, so they keep the real devices' model, fins, length and junctions, and a test checks them against `spice/`. A start check of both decks at tt (`benches/core_deck.py` at 2 ps, 31 ns, on the files of commit dbcb91b) took 15,578 points in each, gave clk_out at 4.59992 and 4.59991 GHz and vctrl within 0.1 µV, and cost 553 CPU s with the monitor and 374 without. Ten-cycle runs on the loop-alone core (`benches/loop.py ten --corner C`, commit 6e4ca82, from the fits and final C1 voltages of settling runs of commit 8992792, on a machine at a load average of 7 to 12, with the junction areas that were then taken back out) counted no count error and no sign error at tt, ss and ff, with agreement 2.95, 2.82 and 2.80% and 1318, 757 and 1424 CPU s; these are transistor figures, and they are not sign-off runs.

We define agreement as the largest difference, cycle by cycle over the ten compared cycles, between the model deck's phase error and the whole transistor deck's, after the same 50 ps reference step, as a share of the step. The model's error is taken from its own static offset before the step. The whole deck's is taken as it is, since its start is aligned to zero.

The tolerance check (`make loop-tolerance`, against the tt sign-off loop run's settling run) repeated the tt settling run at reltol 1e-4, vntol 1e-10 and chgtol 1e-17 with half the maximum step and pacing periods. It took 5312 CPU s and 363,949 points. The final error moved from 3.718 to 3.463 ps, by 0.255 ps against the 0.5 ps allowed, and no cycle's error moved by more than 0.52 ps. Over the last 60 cycles both runs put C1's charge on the same line against the phase error: balance point −3.21 ps in both, slope −1.64 and −1.55 aC/ps, residue 0.08 and 0.00 aC. Ten cycles changed the sign of their charge, each within 0.3 ps of that balance point and with at most 0.5 aC, where the two runs' errors fell on either side of it. The check asks for no flip, so it stands in `signoff/pending` under `loop_tolerance`.

At ICP2_MIN and ICP2_MAX (`make agreement-trim-ends`, from each corner's sign-off loop run), agreement is 3.56 and 3.83% at tt, 1.95 and 1.37% at ss and 8.29 and 7.47% at ff, with no count error. At ff and ICP2_MAX two cycles take charge of the wrong sign, the last two at 4.75 and 2.91 ps with +1.2 and +1.4 aC. The fast loop there reaches the pumps' balance point within ten cycles, and at ff icp1's balance is 6.3 ps (`pump_balance` in `signoff/pending`). The ss runs stopped with a NaN at 4 ps and ran again at 2 ps.

The long runs start from the fitted preset vctrl with one alignment run, not from the trimmed start of the ten-cycle run, so at ss and ff the whole deck starts 0.83 and 0.57% off its own lock frequency and pulls in over many cycles. Each ran on one core for about two hours beside other runs and was stopped before the CI run, short of its stop time. They counted no count error. The one sign error is the ff run's first compared cycle, 7.8 ns after pump_en, at 19.1 ps of error with +24.6 aC, where the pumps are not yet up (`doc/failures.md`). The tt run held its error under 10 ps from 160 ns and ended its last 20 cycles within 1.84 ps.

## Oscillator

| Row or figure | Limit | tt | ss | ff | Run | Kind |
|---|---|---|---|---|---|---|
| vco_low: f_min (GHz) | at most 2.5 | 0.9991 | 1.2133 | 0.8186 | all-corner run, vco bench | transistors |
| vco_high: f_max (GHz) | at least 4.0 | 7.9412 | 5.1319 | 12.4087 | same | transistors |
| band_overlap (%) | at least 5 | 126.87 | 84.30 | 158.03 | same | transistors |
| pushing, worst of DC and 100 MHz (%/%) | at most 0.3 | 0.0744 | 0.0871 | 0.0813 | same | transistors |
| div_chain: divider runs with a wrong ratio | 0 (project row) | 0 | 0 | 0 | same | transistors |
| Kv at 4.0 GHz (GHz/V) | | 31.90 | 17.47 | 51.48 | same | transistors |
| ring and bias power at 4.0 GHz (mW) | 3.0 (budget) | 1.234 | 1.486 | 1.178 | same | transistors |
| wake from standby to a settled ring (ns) | | 9.20 | 9.27 | 7.01 | same | transistors |

## Loop model

The model bench fits the loop at each corner from transistor runs of that corner: the oscillator's lock control, Kv, Kp, gm_b and bias pole at each N, the pump currents at that corner's locked vbn, the pump balance and the hold droop. It then evaluates the loop equations and checks them against one step response of the behavioural deck. Bandwidth and phase margin are printed at N = 10, 12, 14 and 16, each at ICP2_MIN (27), nominal (41) and ICP2_MAX (63), with icp1 at code 8.

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth: least and most of 12 values (MHz) | 5 to 20 | 6.05, 14.47 | 5.54, 17.80 | 6.94, 13.20 |
| phase_margin: least and most of 12 values (deg) | at least 50 | 64.26, 73.14 | 68.03, 73.56 | 53.05, 72.01 |
| relock at N = 10, 12, 14, 16 (ns) | at most 1000 | 576, 556, 540, 512 | 628, 612, 580, 540 | 496, 484, 480, 484 |
| monitor_3ps: estimate against 3 ps injected (%) | at most 25 | 5.63 | 7.07 | 3.71 |
| monitor_8ps: estimate against 8 ps injected (%) | at most 25 | 5.28 | 5.13 | 4.08 |
| delay_step (ps) | | 0.534 | 0.586 | 0.479 |
| comparator_window (ps rms) | | 0.113 | 0.283 | 0.057 |
| comparator_offset, 3 sigma (ps) | | 3.22 | 5.00 | 2.12 |
| Kv, Kp at N = 16 (GHz/V) | | 31.99, 12.17 | 17.50, 7.56 | 51.45, 17.39 |
| gm_b (mS), bias pole (MHz) at N = 16 | | 0.289, 88.0 | 0.248, 63.7 | 0.377, 137.8 |
| icp1 balance at codes 8 and 41 (ps) | | 0.16 | 0.87 | 6.33 |
| hold droop over 20 µs (mV) | | 0.121 | 0.046 | 0.308 |
| model deck against the loop equations, 50 ps step (% of step, bench fails above 5) | | 1.51 | 2.94 | 1.46 |
| cpu_s of the model bench | | 634 | 530 | 756 |

Every figure in this table comes from `signoff sim signoff/westrim.toml model --corner CORNER` on the committed blocks, one run a corner, which judged bandwidth, phase_margin, relock, monitor_3ps and monitor_8ps met at all three corners. delay_step and the comparator rows are transistor figures from the front-end runs inside the same bench. The monitor rows run the monitor model on that corner's measured line curves, comparator window and comparator offsets, at N = 10 and 16 with the reference-to-output offset swept over one output period, and give the worst case. The lower end of the icp2 range is set by phase margin at ff and N = 16, and the upper end by bandwidth at ss and N = 10. `model/codes.py` holds the codes, generated by `model/select_codes.py` from the corner fits in `model/fits`.

Relock is the time from wake after 20 µs of standby until the phase error stays under 10 ps, with the wake phase swept over one ring period in eight steps, worst of the sweep. The sweep uses the sampled loop response of `model/loop.py`, which the bench checks against the behavioural deck at the largest wake error for N = 16 and 10. It assumes the first fb edge lags by one ring period plus the wake phase.

## Noise budget and trim

The model bench estimates the loop's random jitter from simulated sensitivities and device noise, since ngspice's devices are silent in transient. The ring's impulse sensitivity function comes from 24 small charge kicks spread over one period of the ring at N = 16, in one transient (`benches/isf.py`). Each kick is placed from the edges seen so far, because the ring runs up to 0.8% off its fitted frequency. The ring's device noise comes from `.noise` on one delay cell with its nodes held at their voltages at several phases of the same cycle, and the ring's phase noise is the cycle's mean of the sensitivity times the noise. Every other loop block's noise comes from `.noise` at its bias point in the locked loop (`benches/noise_sources.py`). The pumps are weighted by their on-time in a reference period, the replica amplifier is referred to vctrl, the vbp buffer to vbp and the hold switch to vctrl. The dividers, PFD and d2s enter as edge timing noise, the input noise of each block's output stage over its edge slope. `model/noise.py` takes each source through its transfer function of the fitted loop at the same corner, sums them and integrates from 10 kHz to 125 MHz at 4.0 GHz.

The trim then runs through the RTL (`model/trim.py`, the logic bench's Verilator build in its trim study mode), with Gaussian output edges whose rms at each icp2 code is the budget's estimate at that code. It starts from the nominal code 41, and jitter_rms_ps is the budget at the code where it ends.

| ps rms, estimate from device noise | tt, code 41 | tt, code 63 | ss, code 41 | ss, code 63 | ff, code 41 | ff, code 63 |
|---|---|---|---|---|---|---|
| ring (thermal and flicker through its ISF) | 2.11 | 1.75 | 2.15 | 1.79 | 2.30 | 1.89 |
| replica amplifier, referred to vctrl | 5.81 | 4.75 | 5.09 | 4.15 | 6.87 | 5.62 |
| vbp buffer | 2.54 | 2.07 | 2.06 | 1.67 | 2.76 | 2.25 |
| icp1 pump, icp2 pump | 0.48, 0.62 | 0.39, 0.75 | 0.32, 0.50 | 0.26, 0.59 | 0.69, 0.67 | 0.56, 0.81 |
| hold switch | 1.00 | 0.82 | 0.85 | 0.70 | 1.08 | 0.89 |
| dividers, PFD, d2s | 0.008, 0.008, 0.002 | 0.010, 0.010, 0.002 | 0.014, 0.014, 0.003 | 0.017, 0.017, 0.003 | 0.006, 0.006, 0.001 | 0.007, 0.007, 0.001 |
| control path (pumps, bias, buffer, hold), against 2.0 (design review V5) | 6.47 | 5.32 | 5.59 | 4.57 | 7.55 | 6.16 |
| total | 6.80 | 5.60 | 5.98 | 4.91 | 7.89 | 6.48 |

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| ring phase noise at 1 MHz, free running (dBc/Hz) | | −83.2 | −83.2 | −82.5 |
| ring flicker corner (kHz) | | 20.1 | 19.8 | 15.3 |
| code the RTL trim ends at, N = 10 and 16 | | 63, 62 | 59, 63 | 62, 63 |
| jitter: budget at the trimmed code, N = 16 (ps rms) | at most 5 at ss | 5.64 | 4.91 | 6.48 |
| trim_optimum (stretch): trimmed jitter above the least of the sweep, worst of N = 10 and 16 (%) | at most 10 | 0.70 | 2.69 | 0.71 |
| trimmed jitter with every flicker part ten times the device model's default (ps rms, CI run of 640972c) | | 7.08 | 6.60 | 7.51 |

The budget tables above come from `signoff sim signoff/westrim.toml model --corner CORNER` on the files of commit 8a25b7e, one run a corner, on a machine loaded with other simulations. The trim's codes, jitter and trim_optimum come from the CI run of commit a9a61aa, whose budgets equal those runs'. The least-jitter code is ICP2_MAX (63) at every corner, because a wider loop suppresses the bias noise, which enters as oscillator noise does. The replica amplifier's noise, about 8 nV/√Hz white referred to vctrl, reaches the output multiplied by Kv (17.5 to 51 GHz/V), and it is the largest share at every corner. The jitter row is met at ss with 0.09 ps to spare, at the top of the trim range. The control-path share at ss is 5.59 ps at the nominal code, against the 2.0 ps within which design review V5 keeps the plan's Kv, so V5 asks for a lower Kv. That ring change is not made (`kv_lowering` in `signoff/pending`), and it is what would give the jitter row a real margin.

The budget changes by about 1.1% a code near the nominal code, while the monitor's estimate scatters by 1.3 to 1.5% a measurement at a count of 4096. A trim that stopped at the first code measured no lower than the best therefore stopped early: at ss it ended at the nominal code (5.98 ps, model bench runs of commit 8a25b7e), and a count of 16384 took it only to codes 42, 48 and 52 over three seeds. Letting three codes in a row read no lower took it to 46 to 59. The trim now stops after eight such codes, which ended at 62 or 63 over three seeds on the ss tables (`model/trim.py` on the ss bench run's tables, outside sign-off).

![output phase noise by source at ss](doc/plots/phase_noise_ss.png)

`doc/plots/phase_noise_ss.png` is written by `benches/plot_noise.py` from the ss model bench run's `noise_budget.json`, at code 63. `doc/plots/trim_tt.png` is written by `make trim-plot` from the tt model bench run's tables: the trim through the RTL with the estimate at every code (trim off), at N = 10 and 16. There the estimate follows the injected jitter within the monitor's scatter, and the trim ends at codes 63 and 62, 0.0 and 0.7% above the least.

![trim against the injected jitter at tt](doc/plots/trim_tt.png)

## Ripple

The ripple bench (`benches/ripple.py`) runs the whole transistor deck at 4.0 GHz. It starts as the loop bench's ten-cycle run does, but with no phase step, runs 16 locked cycles, and saves every node. Two runs then start from the saved nodes with `.ic` for 40 ns at 1.25 ps, one with 5 mV peak at 100 MHz on the supply through 0.5 Ω and one with the same source at DC. dj_pp is the peak-to-peak TIE of clk_out's rising edges against a least-squares line. The bench fails when the ripple-off run moves 1 ps or more, which would mean that its window still holds a start transient (design review R10). The restarts use `.ic` without `uic`, because the kit's devices have internal nodes that `.ic` cannot name and `uic` starts them at 0 V.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| dj_pp, ripple on (ps) | 2.747 | 5.426 | not run | first ripple runs |
| dj_pp_off, ripple off (ps), bench fails at 1 | 1.138 | 4.554 | not run | same |
| ripple on less ripple off, edge by edge (ps), diagnostic only | 2.61 | 3.11 | | same |
| supply current (mA), IR drop on 0.5 Ω (mV) | 2.00, 1.00 | 2.50, 1.25 | | same |
| CPU: start, settle, both restarts (s) | 73, 2449, 2188 | 67, 1367, 1988 | | same |

"First ripple runs" are `signoff sim signoff/westrim.toml ripple --corner tt` (the bench's name then) and, at ss, the same bench's settle with its restarts rerun by `benches/ripple.py finish`, on the bench as it stood before its last two changes. Both failed their ripple-off check. The ring's simulated frequency depends on the maximum time step, and those settles ran at 2 and 4 ps while the restarts ran at 1.25 ps, so each restart began about 0.02% off frequency and the loop answered it. The settle now runs at the restarts' step, and a check compares the ripple-off run's first edges with the settle's own continuation. On a short tt deck the two then agreed within 0.016 ps. A rerun of the bench at tt with that settle (`make ripple CORNER=tt`, on commit a9a61aa's files, beside the CI run at the lowest priority) passed its checks: dj_pp 2.752 ps with ripple and 0.167 ps without, a restart jump of 0.002 ps, 1.996 mA and 1.00 mV of IR drop, and the fb phase error within 1.82 ps with ripple and 0.29 ps without. It cost 5601 CPU s (start 69, settle 3169 for 108,900 points, restarts 2362). ss and ff have not run with it. The ff run was stopped during its settle.

The bench cost 57 to 78 CPU minutes a corner in its first runs, and 93 at tt with the settle at 1.25 ps. Three corners would put the sign-off run far past its 200 CPU minutes, so the bench is named `ripple_deck` in `signoff/westrim.toml`, a name no row reads, and runs outside sign-off as `make ripple CORNER=C`. The ripple_jitter row stands in `signoff/pending`. On the second core the bench runs the loop-alone core (`doc/second_core.md`, "Supply ripple"), still outside the sign-off run.

`make ripple-sweep` restarts the tt bench's saved state with ripple on. It ran from the first tt ripple run, so every point carries that run's restart step, and its figures are upper bounds (the ripple-off floor over 20 ns was 0.47 ps).

| Ripple | dj_pp (ps) | Window | Kind |
|---|---|---|---|
| 1 GHz, 5 mV | 1.13 | 20 ns | transistors, whole deck |
| 500 MHz, 5 mV | 1.50 | 20 ns | same |
| 200 MHz, 5 mV | 2.31 | 20 ns | same |
| 100 MHz, 2.5 mV | 1.45 | 20 ns | same |
| 100 MHz, 5 mV | 2.747 (the bench's own run) | 40 ns | same |
| 100 MHz, 10 mV | 5.25 | 20 ns | same |
| 50 MHz, 5 mV | 2.38 | 20 ns | same |
| 25 MHz, 5 mV | not run | | |
| 1, 2, 5 and 10 MHz, 5 mV | not run | | settling-run deck, behavioural oscillator with fitted pushing |

![ripple sweep at tt](doc/plots/ripple_sweep.png)

`doc/plots/ripple_sweep.png` is written by `benches/plot_ripple.py` from the sweep's JSON.

## Wire loads

`doc/wire_load.md` gives every row's figure and margin with the wire loads at 0.15 and 0.3 fF side by side, with the runs that made them, now on the second core; the first core's study is that file at commit f621aa4.

## Crossings

Each block's shortest bench ran once, outside CI, at four crossings of the specification's ranges (`make crossings`, `benches/crossings.py`): ss at −40 °C (ss_cold), ff at 125 °C and 0.665 V (ff_hot_low), ss with R and C at −20% (ss_rc_low) and ff with R and C at +20% (ff_rc_high). `signoff sim` refuses `--at rscale` and `--at cscale` for a deck bench, because it reads only the deck's own text, so for those two crossings of a deck bench the deck that signoff wrote at ss or ff was run with its rscale and cscale lines changed (marked "stand-in"). The deck benches of refbuf, pfd, lock_det and delay_cell hold no R or C of their own, so the stand-in equals the corner there. Every figure in the table is from transistors (the schematic with wire loads), in runs of `make crossings` on the files of commit 8a25b7e and the work before it.

| Block (bench) | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| refbuf | works, delay 13.9 ps | works, 11.9 ps | works (stand-in) | works (stand-in) |
| pfd | works, reset 51.8 ps | works, 44.8 ps | works (stand-in) | works (stand-in) |
| hold | works, droop −0.033 mV over 20 µs | works, −0.123 mV | works (stand-in) | works (stand-in) |
| lock_det | works, flags at 60 ps, none at 30 | works, same | works (stand-in), no flag at 60 ps | works (stand-in), early flag at 30 ps |
| delay_cell | works, 45.3 ps | works, 16.5 ps | works (stand-in), 25.8 ps | works (stand-in), 28.6 ps |
| d2s | works, duty 49.84% | works, 50.31% | works (stand-in), 50.04% | works (stand-in), 49.82% |
| div2 | works, to 24 GHz | works, to 32 GHz | not run | not run |
| cp, div58 | not run | not run | not run | not run |
| ring and bias_gen (kick) | **fails**: band 0 stops at the fast end of the span | **misses vco_low**: band 7's slow end at 2.754 GHz | works, 1.755 to 7.14 GHz | works, 0.561 to 9.08 GHz |
| coarse_dly, vcdl, edge_cmp (monitor_fe) | works; offset 4.05 ps, largest fine step 0.81 ps, largest coarse step 15.7 ps | works; offset 3.08 ps | works; offset 3.91 ps, fine range 47.1 ps | works; offset 2.61 ps |

At ss_cold the ring in band 0 makes three edges at vdd − vctrl = 0.45 V and then stops with both outputs at 0.318 V, so the cell's gain is below one there; band 0 still reaches 4.78 GHz at 0.42 V. At ff_hot_low the loads and tail run near threshold at the span's slow end, where current rises steeply with temperature. Both stand in `signoff/pending` with their proposed fixes. lock_det's window moves with temperature: at 125 °C (ss, ss_rc_low) a 60 ps error raises no flag, and at −40 °C (ff, ff_rc_high) a 30 ps lead raises one; no row of the specification judges it. The comparator offsets are over the fine range's 3 ps budget at three crossings, as at tt and ss (`comparator_offset`). cp and div58 were run at ss only, and div2 at the two temperature crossings only, before the runs were stopped to free the machine for CI. The runs are in `build/crossings/` of the machine that made them, not committed.

## Charge pump, hold and front end

| Figure | tt | ss | ff | Run | Kind |
|---|---|---|---|---|---|
| lock control vdd − vctrl (mV), vbn (V) | 330.9, 0.274 | 369.7, 0.305 | 317.5, 0.261 | pump bench | transistors |
| icp1 unit and code 8 (µA) | 0.184, 1.48 | 0.248, 2.18 | 0.164, 1.32 | same | transistors |
| icp2 unit and code 41 (µA) | 0.352, 14.5 | 0.466, 19.4 | 0.316, 13.0 | same | transistors |
| icp1 balance at zero phase error, from C1's own current (ps) | 0.17 | 0.87 | 6.31 | same | transistors |
| icp2 balance at zero phase error (ps) | 1.26 | 0.44 | 1.93 | same | transistors |
| icp1 and icp2 balance, 3 sigma over ten mismatch seeds (ps) | 161, 88 | | | same, at tt | transistors |
| hold: current drawn from vctrl in run mode (nA) | 0.046 | 0.054 | 0.068 | hold block bench | transistors |
| hold: preset settling to 2 mV (ns), droop over 20 µs of standby (mV) | 49.0, 0.072 | 72.2, 0.048 | 29.6, 0.140 | same | transistors |
| fine step (ps), fine range (ps) | 0.534, 67.8 | 0.586, 74.4 | 0.479, 60.8 | monitor_fe bench | transistors |
| coarse range (ps), average and largest coarse step (ps) | 1101.5, 8.67, 9.74 | 1294.2, 10.19, 10.79 | 945.1, 7.44, 7.94 | same | transistors |
| comparator window, from its own device noise (ps rms) | 0.113 | 0.283 | 0.057 | same | transistors, .noise |
| comparator offset, 3 sigma over ten seeds (ps) | 3.23 | 5.00 | 2.12 | same | transistors |

The pump figures come from `benches/pump.py` at each corner's lock point with icp1 at code 8 and icp2 at code 41 (ss and ff from `signoff sim`, tt from the same script with the tt header, since its ten mismatch seeds exceed the bench's time limit there). The pump bench's balance at tt moves by 0.011 ps at ten times tighter tolerance and half the step. The comparator window is the input-referred noise of the sense amplifier at the decision's bias point, integrated over its integration time and referred to input time through clk_out's slope. The comparator now samples clk_out on the delayed reference edge, so its offset is three times the figure measured the other way round, and it exceeds the 3 ps a side that the fine range's budget allows (`signoff/pending`).

## Logic

| Row or figure | Limit | Value | Run | Kind |
|---|---|---|---|---|
| logic_bench: failed checks | 0 | 0 | CI run of a9a61aa | RTL against a behavioural loop |
| logic_cases: cases run, with `trim_table` (the trim on a jitter table must end within one code of its least) | at least 8 | 25 | same | same |
| logic_reset: outputs unknown after reset in Icarus | 0 | 0 | same | RTL |
| synthesis with generic cells (`make logic-synth`) | no latch | 11973 cells, no latch (commit a9a61aa) | Yosys | RTL |
| monitor engine against the monitor model | equal | equal on every recorded stream | `tests/test_monitor_rtl.py` | RTL against Python |

The cold start of the model deck with the control logic through d_cosim (`make cold-start`) now runs from reset through lock, the monitor's calibration and first estimate and the trim's first steps; `doc/cold_start.md` gives its events and the supply-step case S1.

## Block benches

| Block | Figures at tt |
|---|---|
| refbuf | delay 12.2 ps rising, 13.2 ps falling, 10 to 90% edge 5.7 ps, loaded by the PFD, lock_det and coarse line |
| pfd | reset pulse 45 ps (plan: about 30 ps), no dead zone: up and dn 52.0 and 50.7 ps at zero error |
| cp | unit 0.633 µA, mid code 19.5 µA with vbn at 0.4 V |
| lock_det | fb lagging or leading by 30 ps: neither flag; by 60 and 200 ps: late or early alone |
| delay_cell | delay 27.9 ps, swing 352 mV at vdd − vctrl = 0.35 V |
| d2s | duty cycle 49.94% (49.81% ss, 49.95% ff), delay 39.2 ps, 61.4 µW with the 20 fF load |
| div2, div58 | ratios 10, 12, 14, 16 at every corner; d2s and div2 divide correctly to 12 GHz at tt and 8 GHz at ss; first fb edge on the (N − 1)th ring edge after reset |

The refbuf, pfd, lock_det, delay_cell and div figures are from the earlier runs of those decks; the blocks did not change. The d2s figures are from runs of its deck at the three corners after its dummy driver changed.

## Simulation cost

Every command bench prints its CPU seconds (cpu_s, its own process and its ngspice children). The figures below come from the CI run of commit 640972c on a clean clone, in which `signoff run` ran the benches its rows name (vco, model, loop and logic) at the three corners side by side on 8 cores. For its first ten minutes one loop bench run and one pump trial of the second core ran beside it.

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 648 s | 549 s | 1214 s |
| model | 1229 s | 1163 s | 1460 s |
| loop | 3041 s | 2849 s | 3177 s |
| loop parts: fit, settling run, ten-cycle run on the loop-alone core | 106, 1740, 1192 s | 109, 2013, 724 s | 141, 1589, 1445 s |
| logic (once) | 156 s | | |
| model: its PWL check alone (`monitor_pwl_cpu_s`, model bench runs on the files of commit 1963b12) | 329 s | 347 s | 452 s |

The CI run took about 57 minutes of wall time, and the whole sign-off run took 258.1 CPU minutes, over the 200 within which a 2-core CI machine finishes in its 120 minutes (`cpu_budget` in `signoff/pending`). The ten-cycle runs on the loop-alone core cost 400, 197 and 352 s less than the whole deck's in the previous CI run of commit a9a61aa (1590, 921 and 1797 s there), while the settling runs, whose decks did not change, cost 325, 369 and 296 s more than there (1415, 1644 and 1293 s), and the ff vco bench 152 s more, on a machine that was not idle. The ripple bench is not in the sign-off run (57 to 93 CPU minutes a corner in its earlier runs). Block benches and the pump and front-end benches are not run by `signoff run`.

The PWL check (`doc/second_core.md`, "Monitor PWL check") came after that CI run. In its model bench runs, on a machine shared with other runs, the whole model bench took 1700, 1381 and 2496 CPU s at tt, ss and ff, so the check puts the model bench further over its planned 12 minutes a corner.

The whole transistor deck holds about 880 devices. It starts with no operating point, from zero with a 2 ns supply ramp and the logic in reset (`benches/core_deck.py`). Over 31 ns it runs at a 2 ps maximum step at tt, 5 ps at ss and 1.5 ps at ff; it stops with a NaN from the device models at 3 and 4 ps at tt and 2 ps at ff. The loop bench's settling run holds about 390 devices and took 97,415 points for 184 reference cycles at tt. The vco bench now holds its step at 50 points a cycle up to 4 ps at tt and ss, and 3 ps (divider runs) or 2 ps at ff, and takes 18.0, 15.6 and 31.5 million device-steps at tt, ss and ff, against about 44, 30 and 79 million before.

