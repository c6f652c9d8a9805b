# westrim

westrim is a 2.5 to 4.0 GHz clock IP for the mesh network-on-chip of a switch die, on the ASAP7 kit at 0.7 V. It is a self-biased integer-N ring PLL with a dual charge pump, fed by a 250 MHz reference, with an on-chip jitter monitor that lets the control logic trim the proportional-to-integral pump ratio to least jitter. Every analog block is a hand-written SPICE subcircuit of ASAP7 FinFETs, and the control logic is synthesisable SystemVerilog. This is a pre-layout design on predictive models: nothing analog is drawn on ASAP7, and wire loads of 0.15 fF on every local net stand in for layout.

The product netlists are the first analog core's. Its oscillator rows are met at every corner on transistors, the fitted loop model meets bandwidth, phase margin, relock and both monitor rows at tt, ss and ff, the loop settles within 10 ps at every corner, and the control logic passes its bench and reset test. Its Kv of 17.5 to 51 GHz/V lets the replica amplifier's noise set the jitter, its pumps run near weak inversion, and its span ends stop the ring at two crossings, so a second analog core is under way (`doc/second_core.md`): a ring and bias generator with a fixed load share and bands that carry process, voltage and temperature (Kv 7.0 to 11.5 GHz/V, every oscillator row met at the corners and crossings), and pumps in strong inversion. It is kept in the project's history until its loop meets the bandwidth row at ss. Every row and part not met or built stands in `signoff/pending`.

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

Every figure below is from the CI run of commit 640972c (`.ci/run` on a clean clone, whose `signoff run` ran every bench that a row names at tt, ss and ff). "Transistors" is the ASAP7 schematic with 0.15 fF on every local net and no junction areas (they land with the second core, with the device model's default junction parameters of 0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias, since the kit's cards give none; flicker noise likewise takes the device model's default coefficients), "settling run" the loop bench's run with the Verilog-A oscillator and XSPICE dividers and every other loop block on transistors, "ten-cycle run" the loop-alone core of the whole transistor deck, and "model" the fitted loop and its equations. `doc/results.md` gives every run's detail, `doc/wire_load.md` the margins with every wire load doubled.

| Row | Limit | tt | ss | ff | Kind |
|---|---|---|---|---|---|
| vco_low: lowest frequency of band 7 over the span (GHz) | at most 2.5 | 0.9991 | 1.2133 | 0.8186 | transistors |
| vco_high: highest frequency of band 0 over the span (GHz) | at least 4.0 | 7.9412 | 5.1319 | 12.4087 | transistors |
| band_overlap (%) | at least 5 | 126.87 | 84.30 | 158.03 | transistors |
| pushing, worse of DC and 100 MHz (%/%) | at most 0.3 | 0.0744 | 0.0871 | 0.0813 | transistors |
| div_chain: divider runs with a wrong ratio (project row) | 0 | 0 | 0 | 0 | transistors |
| kv_4g: Kv at 4.0 GHz (GHz/V, project row, pending) | at most 12 | 31.90 | 17.47 | 51.48 | transistors |
| lock_tt, lock: largest phase error over the last 20 cycles (ps) | at most 10 | 3.718 | 3.083 | 2.218 | settling run |
| lock_count: cycles with a wrong count | 0 | 0 | 0 | 0 | ten-cycle run |
| lock_sign: cycles over 2 ps with wrong-sign charge | 0 | 0 | 0 | 0 | ten-cycle run |
| agreement: model against the ten-cycle run, share of the 50 ps step (%) | at most 20 | 1.90 | 1.68 | 8.37 | model against transistors |
| ripple_jitter (ps, pending) | at most 10 | 2.752 (`make ripple`, commit a9a61aa, outside sign-off) | not run | not run | transistors |
| bandwidth: least and most of 12 values (MHz) | 5 to 20 | 6.05, 14.47 | 5.54, 17.80 | 6.94, 13.20 | model |
| phase_margin: least of 12 values (deg) | at least 50 | 64.26 | 68.03 | 53.05 | model |
| jitter: budget after the trim through the RTL (ps rms, estimate from device noise) | at most 5 at ss | 5.64 | 4.91 | 6.48 | model |
| jitter_tt_ff, jitter_ss_margin (project rows, pending) | 5 at tt and ff, 4.0 at ss | 5.64 | 4.91 | 6.48 | model |
| control_noise: control path at the nominal code (ps rms, project row, pending) | at most 2.0 at ss | 6.47 | 5.59 | 7.55 | model |
| trimmed jitter with every flicker part ten times larger (ps rms) | | 7.08 | 6.60 | 7.51 | model |
| trim_optimum (stretch): above the least of the sweep (%) | at most 10 | 0.70 | 2.69 | 0.71 | model |
| relock: worst of N = 10 to 16 (ns) | at most 1000 | 576 | 628 | 496 | model |
| monitor_3ps, monitor_8ps (%) | at most 25 | 5.63, 5.28 | 7.07, 5.13 | 3.71, 4.08 | model with transistor front-end figures |
| logic_bench failures, logic_cases, logic_reset unknowns | 0, at least 8, 0 | 0, 25, 0 | | | RTL |
| power, standby_power, flow rows | | not built | | | |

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
| `make ripple CORNER=tt` | the ripple bench at one corner, about 93 CPU minutes at tt |
| `make ripple-sweep [BASE=FOLDER]` | ripple-on runs from the saved state of a tt ripple bench run, over frequency and amplitude, and `doc/plots/ripple_sweep.png` |
| `make trim-plot [BASE=FOLDER]` | the trim through the RTL on a tt model bench run's budget tables, with the estimate at every code, and `doc/plots/trim_tt.png` |
| `make crossings` | each block's shortest bench at the four crossings and at ss and ff, about 4 CPU hours |

CI runs `.ci/run`, which installs the pinned Python packages, checks the tools, runs `make test` and prints `signoff/pending`.

The project needs these tools on the PATH: ngspice (45, with OSDI and XSPICE), OpenVAF, Verilator, Icarus Verilog, Yosys, GNU make, Python 3.11 and `signoff`. `signoff` is the sign-off command of this machine. It judges every row of the specification against the locked limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`. The kit is read from `$PDK_ROOT/asap7`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, plus the `ring` and `westrim_core` parents |
| `benches/` | plain ngspice decks for each block; command benches (vco, kick, pump, monitor_fe, model, loop, logic, model_loop, ripple); the ngspice runner `spice_run.py`, the whole-deck writer `core_deck.py`, the front-end measurements `frontend.py`, the ring's noise `isf.py`, the other blocks' noise `noise_sources.py`, the measurement code `measure.py`, the crossing driver `crossings.py`, the wire-load table `wire_table.py`, the cold start and the plot scripts |
| `model/` | Verilog-A oscillator, per-corner fit, register codes and their generator, behavioural loop deck writer, linear loop equations, the noise budget (`noise.py`), the trim study through the RTL (`trim.py`), and the monitor model |
| `rtl/`, `tb/` | control logic and monitor engine; the Verilator logic bench, the monitor's unit bench and the Icarus reset test |
| `signoff/` | `westrim.toml`, the locked limits copy and the pending list |
| `doc/` | results by run (`results.md`), the control logic's registers and sequence (`control.md`), the second core's note and its pumps' note, design review table, design failures, plots (`lock_tt.png` by `benches/plot_lock.py` from the tt loop runs, `tuning.png` by `benches/plot_tuning.py` from the vco bench logs, `cold_sequence_tt.png` by `benches/cold_sequence.py`, `phase_noise_ss.png` by `benches/plot_noise.py`, `trim_tt.png` by `make trim-plot`, `ripple_sweep.png` by `make ripple-sweep`); `wire_load.md` with its table from `benches/wire_table.py` |
| `tests/` | pytest tests of the measurement code, the runner, the fit and loop equations, the monitor model against the RTL, and the logic bench's parsers, with their input cases |
