# westrim

westrim is a 2.5 to 4.0 GHz clock IP for the mesh network-on-chip of a switch die, on the ASAP7 kit at 0.7 V. It is a self-biased integer-N ring PLL with a dual charge pump, fed by a 250 MHz reference, with an on-chip jitter monitor that lets the control logic trim the proportional-to-integral pump ratio to least jitter. Every analog block is a hand-written SPICE subcircuit of ASAP7 FinFETs, and the control logic is synthesisable SystemVerilog. This is a pre-layout design on predictive models: nothing analog is drawn on ASAP7, and wire loads of 0.15 fF on every local net stand in for layout.

The product netlists are the second analog core's (`doc/second_core.md`): a ring whose cells carry a fixed load beside their symmetric loads, so Kv at 4.0 GHz is 7.0 to 11.5 GHz/V, with capacitor bands that carry process, voltage and temperature and a fast-end clamp; a bias generator whose replica amplifier runs on a real tail; pumps whose current devices are stacks of long gates in strong inversion; and junction areas on every device. Its oscillator rows are met at every corner on transistors, the fitted loop model meets bandwidth, phase margin, relock, jitter and both monitor rows at tt, ss and ff, the loop settles within 10 ps at every corner, and the control logic passes its bench and reset test. The estimated jitter after the trim is 2.22, 2.91 and 1.57 ps at tt, ss and ff, against 5.64, 4.91 and 6.48 ps on the first core. The pumps' static phase offset under mismatch still spreads 47.6 ps at 3σ against 15, though lock is still declared, and power, the logic's flow, the planted faults and the datasheet are not built. Every row and part not met or built stands in `signoff/pending`.

![lock at tt](doc/plots/lock_tt.png)

## Block diagram

```
 ref_clk -> [refbuf] -+-> [pfd] <-------------------------------- fb_clk
                      |     | up, dn                                  ^
                      |     +-> [lock_det] -> early, late             |
                      |     +-> [cp] icp1 -> vctrl [hold: C1 to vdd]  |
                      |     +-> [cp] icp2 -> vbp                      |
                      |             vctrl, vbp -> [bias_gen] -> vbp, vbn
                      |                                 |             |
                      |     band[2:0] -> [ring: 4 x delay_cell] -> [d2s] -> clk_out
                      |                                             |
                      |                 [div58] <- [div2] <---------+
                      |
                      +-> [coarse_dly] -+-> [vcdl top] -> [edge_cmp] <- clk_out -> hit_top
                                        +-> [vcdl bot] -> [edge_cmp] <- clk_out -> hit_bot
```

| Block | File | Function |
|---|---|---|
| refbuf | `spice/refbuf.sp` | two-inverter reference buffer |
| pfd | `spice/pfd.sp` | tristate PFD with slvt flip-flops, no reset delay pair, and a clear input for wake |
| cp | `spice/cp.sp` | current-steering pump, six binary legs mirrored from vbn, every current device a stack of four 400 nm gates at one density, instance parameter `unit`; icp1 at unit 3, icp2 at unit 6 |
| hold | `spice/hold.sp` | 12 pF loop capacitor to vdd, high-threshold isolation switch, standby follower behind a high-threshold gate, preset tap |
| bias_gen | `spice/bias_gen.sp` | replica-bias amplifier on a mirrored tail with a full-size replica, vbp buffer with its capacitor to vdd, fast-end clamp on vctrl |
| delay_cell | `spice/delay_cell.sp` | differential pair with symmetric loads, a fixed 900 Ω load on each output and three binary band capacitors |
| ring | `spice/ring.sp` | four delay cells with one crossed link, parked in standby |
| d2s | `spice/d2s.sp` | AC-coupled differential-to-CMOS converter with duty-cycle balance |
| div2 | `spice/div2.sp` | TSPC divide-by-2 |
| div58 | `spice/div58.sp` | 5-to-8 counter with a preload, N = 2 x (5 + sel) |
| lock_det | `spice/lock_det.sp` | samples up and dn on delayed ref and delayed fb, reports early and late |
| coarse_dly | `spice/coarse_dly.sp` | monitor coarse line, 7-bit resistor-string DAC, starved stages |
| vcdl | `spice/vcdl.sp` | monitor fine line, 7-bit DAC |
| edge_cmp | `spice/edge_cmp.sp` | strong-arm edge comparator clocked by its delayed reference, sampling clk_out, with two resolving stages |
| westrim_core | `spice/westrim_core.sp` | the analog top that joins them |
| westrim_ctrl | `rtl/westrim_ctrl.sv` | control logic: sequencer, band search, lock detection, registers, standby and wake, monitor engine (`rtl/westrim_monitor.sv`) and trim |

## Results

Every figure below is from the CI run of commit 7211a40 (`.ci/run` on a clean clone, whose `signoff run` ran every bench that a row names at tt, ss and ff, 39.0 minutes on 8 cores and 199.7 CPU minutes: vco 30.6, model 65.3, loop 95.4, mismatch 6.1, logic 2.2), except the ripple row, whose bench runs outside the sign-off run. "Transistors" is the ASAP7 schematic with 0.15 fF on every local net and junction areas on every device, with the device model's default junction parameters of 0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias, since the kit's cards give none; flicker noise likewise takes the device model's default coefficients. "Settling run" is the loop bench's run with a Verilog-A oscillator whose output is the divided feedback edge and every other loop block on transistors (lock_det left out, its input loads kept), "ten-cycle run" the loop-alone core of the whole transistor deck, and "model" the fitted loop and its equations. `doc/second_core.md` gives the second core's figures in detail, `doc/wire_load.md` every margin with every wire load doubled, and `doc/results.md` the first core's run detail.

| Row | Limit | tt | ss | ff | Kind |
|---|---|---|---|---|---|
| vco_low: lowest frequency of band 7 over the span (GHz) | at most 2.5 | 1.4130 | 1.0632 | 2.1155 | transistors |
| vco_high: highest frequency of band 0 over the span (GHz) | at least 4.0 | 6.4496 | 4.5504 | 9.6093 | transistors |
| band_overlap (%) | at least 5 | 22.96 | 15.22 | 27.35 | transistors |
| pushing, worse of DC and 100 MHz (%/%) | at most 0.3 | 0.0225 | 0.0514 | 0.0181 | transistors |
| div_chain: divider runs with a wrong ratio (project row) | 0 | 0 | 0 | 0 | transistors |
| kv_4g: Kv at 4.0 GHz (GHz/V, project row) | at most 12 | 9.418 | 7.056 | 11.501 | transistors |
| lock_tt, lock: largest phase error over the last 20 cycles (ps) | at most 10 | 3.384 | 1.332 | 3.191 | settling run |
| lock_count: cycles with a wrong count | 0 | 0 | 0 | 0 | ten-cycle run |
| lock_sign: cycles over 2 ps with wrong-sign charge | 0 | 0 | 0 | 0 | ten-cycle run |
| agreement: model against the ten-cycle run, share of the 50 ps step (%) | at most 20 | 7.32 | 6.38 | 6.59 | model against transistors |
| ripple_jitter (ps, pending) | at most 10 | 1.617 (ripple off 0.223), ripple bench on commit 66c862c, outside the sign-off run | stopped before its restarts (settle saved after 40 cycles at 15.2 ps, not flat) | 1.355 from the ripple-on restart; stopped before the ripple-off restart | loop-alone transistor deck |
| bandwidth: least and most of 12 values (MHz) | 5 to 20 | 9.38, 13.81 | 5.48, 9.28 | 11.88, 15.73 | model |
| phase_margin: least of 12 values (deg) | at least 50 | 59.23 | 52.50 | 52.23 | model |
| jitter: budget after the trim through the RTL (ps rms, estimate from device noise) | at most 5 at ss | 2.22 | 2.91 | 1.57 | model |
| jitter_tt_ff, jitter_ss_margin (project rows) | 5 at tt and ff, 4.0 at ss | 2.22 | 2.91 | 1.57 | model |
| control_noise: control path at the nominal code (ps rms, project row) | at most 2.0 at ss | 1.31 | 1.56 | 1.05 | model |
| trimmed jitter with every flicker part ten times larger (ps rms) | | 2.37 | 3.16 | 1.71 | model |
| trim_optimum (stretch): above the least of the sweep (%) | at most 10 | 0.70 | 0.00 | 0.00 | model |
| relock: worst of N = 10 to 16 (ns) | at most 1000 | 380 | 540 | 324 | model |
| monitor_3ps, monitor_8ps (%) | at most 25 | 4.38, 4.72 | 8.08, 5.68 | 5.33, 4.25 | model with transistor front-end figures |
| pump_balance: worse pump's offset at zero mismatch (ps, project row, pending) | at most 1 | 1.76 | 1.69 | 0.52 | transistors |
| pump_balance_spread: 3σ over ten seeds (ps, project row, pending) | at most 15 at tt | 47.6 | | | transistors |
| lock_window_margin: lock_det's window less the spread and 15 ps (ps, project row) | at least 0 at tt | 15.4 | | | transistors |
| logic_bench failures, logic_cases, logic_reset unknowns | 0, at least 8, 0 | 0, 25, 0 | | | RTL |
| power, standby_power, flow rows | | not built | | | |

With every wire load doubled (cwire 0.3 fF, `doc/wire_load.md`) every row met here is still met at every corner; the thinnest margin is the phase margin at ss, 50.60 degrees against 50.

### Phase noise by source

The budget's share of each source at the nominal code (ICP2 = 54), N = 16, 4.0 GHz, integrated from 10 kHz to 125 MHz (model bench in the same CI run), and the total at the code the trim through the RTL ends at. Each share is that source alone; a total is the quadrature sum of every source, the dividers, PFD and d2s included (each under 0.02 ps).

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| ring | 1.97 | 2.72 | 1.32 |
| replica amplifier | 0.91 | 1.29 | 0.71 |
| vbp buffer | 0.85 | 0.72 | 0.69 |
| hold switch | 0.27 | 0.44 | 0.21 |
| icp2 pump | 0.25 | 0.09 | 0.22 |
| icp1 pump | 0.19 | 0.20 | 0.21 |
| control path (pumps, bias, buffer, hold) | 1.31 | 1.56 | 1.05 |
| total at the nominal code | 2.36 | 3.13 | 1.69 |
| total at the trimmed code | 2.22 | 2.91 | 1.57 |

![phase noise at ss](doc/plots/phase_noise_ss.png)

### Crossings

Each block's shortest bench ran once at ss, −40 °C; ff, 125 °C, 0.665 V; ss with R and C at −20%; and ff with R and C at +20%, outside CI (transistors, `benches/crossings.py` on commit 77f040a's files; the table is in `doc/second_core.md`, section "Crossings of every block"). Every block works at every crossing but for the pump deck's numerics: with plain trap it stopped on a timestep failure at ss with R and C −20%, and with trap at xmu 0.4, which it now uses, at ss and −40 °C; the cause is not found and the case stands in `signoff/pending`. The kick bench's quick band-overlap estimate gives 3.79% at that crossing, while the vco bench, which judges the row, gives 8.00%; the difference stands in `signoff/pending`.

The crossings are kept as rows in a second configuration, `signoff/crossings.toml` (`make crossings-signoff`, outside CI for its cost): the oscillator rows, div_chain, kv_4g, the cell's least gain and the pump deck's end time at each crossing. Band 7's slow end is at most 2.349 GHz, band 0's fast end at least 4.654 GHz, overlap at least 8.00%, and the least cell gain 1.69, so the ring never stops. Kv at 4.0 GHz is 13.5 GHz/V at ff with R and C +20%, over the 12 GHz/V of the project row, and stands in `signoff/pending` (design review X5).

## Use

Two commands do all the set-up on a fresh machine with the tools below installed.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, runs the loop bench at tt (fit, settling run, ten-cycle run, model step), prints its figures and writes `doc/plots/lock_tt.png`; it fails only when the runs did not complete |
| `make test` | installs the Python packages, compiles the Verilog-A oscillator, runs the pytest suite, then `signoff run signoff/westrim.toml` |

Other targets run outside CI:

| Command | What it does |
|---|---|
| `make bench B=NAME CORNER=tt` | one bench at one corner |
| `make lock-long` | the whole transistor deck until settled at tt, ss and ff side by side, several hours of CPU each |
| `make loop-tolerance BASE=FOLDER` | the tt settling run again at ten times tighter tolerances and half the step and pacing period |
| `make agreement-trim-ends BASE=FOLDER CORNER=tt` | the ten-cycle run and model step at ICP2_MIN and ICP2_MAX (design review R7) |
| `make logic`, `make logic-synth` | the logic bench, and a Yosys synthesis check of `rtl/` |
| `make cosim`, `make cold-start` | the d_cosim library of the control logic, and the cold start in the model deck |
| `make ripple CORNER=tt` | the ripple bench at one corner, outside the sign-off run, about 84 CPU minutes at tt |
| `make ripple-sweep [BASE=FOLDER]` | ripple-on runs from the saved state of a tt ripple bench run, over frequency and amplitude, and `doc/plots/ripple_sweep.png` |
| `make trim-plot [BASE=FOLDER]` | the trim through the RTL on a tt model bench run's budget tables, with the estimate at every code, and `doc/plots/trim_tt.png` |
| `make crossings` | each block's shortest bench at the four crossings and at ss and ff, about 4 CPU hours |
| `make ring-stop` | the closed loop in the model from a stopped ring at tt, ss and ff, through restart to relock, about 3 CPU minutes |

CI runs `.ci/run`, which installs the pinned Python packages, checks the tools, runs `make test` and prints `signoff/pending`.

The project needs these tools on the PATH: ngspice (45, with OSDI and XSPICE), OpenVAF, Verilator, Icarus Verilog, Yosys, GNU make, Python 3.11 and `signoff`. `signoff` is the sign-off command of this machine. It judges every row of the specification against the locked limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`. The kit is read from `$PDK_ROOT/asap7`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, plus the `ring` and `westrim_core` parents |
| `benches/` | plain ngspice decks for each block; command benches (vco, kick, clamp, bias_noise, pump, mismatch, monitor_fe, model, loop, logic, model_loop, ripple); the ngspice runner `spice_run.py`, the whole-deck writer `core_deck.py`, the front-end measurements `frontend.py`, the ring's noise `isf.py`, the other blocks' noise `noise_sources.py`, the measurement code `measure.py`, the crossing driver `crossings.py`, the wire-load table `wire_table.py`, the cold start and the plot scripts |
| `model/` | Verilog-A oscillator with an optional stop below the span, per-corner fit, register codes and their generator, behavioural loop deck writer, linear loop equations, the noise budget (`noise.py`), the trim study through the RTL (`trim.py`), the stopped-ring case (`ring_stop.py`), and the monitor model |
| `rtl/`, `tb/` | control logic and monitor engine; the Verilator logic bench, the monitor's unit bench and the Icarus reset test |
| `signoff/` | `westrim.toml`, the locked limits copy and the pending list |
| `doc/` | results by run (`results.md`), the control logic's registers and sequence (`control.md`), the second core's note and its pumps' note, design review table, design failures, plots (`lock_tt.png` by `benches/plot_lock.py` from the tt loop runs, `tuning.png` by `benches/plot_tuning.py` from the vco bench logs, `cold_sequence_tt.png` by `benches/cold_sequence.py`, `phase_noise_ss.png` by `benches/plot_noise.py`, `trim_tt.png` by `make trim-plot`, `ripple_sweep.png` by `make ripple-sweep`); `wire_load.md` with its table from `benches/wire_table.py` |
| `tests/` | pytest tests of the measurement code, the runner, the fit and loop equations, the monitor model against the RTL, and the logic bench's parsers, with their input cases |
