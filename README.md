# westrim

westrim is a 2.5 to 4.0 GHz clock IP for the mesh network-on-chip of a switch die, on the ASAP7 kit at 0.7 V. It is a self-biased integer-N ring PLL with a dual charge pump, fed by a 250 MHz reference, with an on-chip jitter monitor that lets the control logic trim the proportional-to-integral pump ratio to least jitter. Every analog block is a hand-written SPICE subcircuit of ASAP7 FinFETs, and the control logic is synthesisable SystemVerilog. This is a pre-layout design on predictive models: nothing analog is drawn on ASAP7, and wire loads of 0.15 fF on every local net stand in for layout.

The product netlists are the second analog core's (`doc/second_core.md`): a ring whose cells carry a fixed load beside their symmetric loads, so Kv at 4.0 GHz is 6.9 to 11.4 GHz/V, with capacitor bands that carry process, voltage and temperature, whose off plates are tied to vdd through weak switched resistors so the ring holds its frequency after a band change or a wake, and a fast-end clamp; a bias generator whose replica amplifier runs on a real tail; pumps whose current devices are stacks of long gates in strong inversion, whose bias starts within 40 ns of pump_en through a start boost and which draw under 1 µA in standby; and junction areas on every device. Its oscillator rows are met at every corner and crossing on transistors, the fitted loop model meets bandwidth, phase margin, relock, jitter and both monitor rows at tt, ss and ff, the loop settles within 10 ps at every corner, the ripple row is met at every corner on the transistor loop inside the sign-off run, and the control logic passes its bench and reset test. The estimated jitter after the trim is 2.30, 2.60 and 1.58 ps at tt, ss and ff. The pumps' static phase offset under mismatch still spreads 50.8 ps at 3σ against 15, though lock is still declared, so a 3σ part's deterministic jitter is over 10 ps; Kv at ff with R and C +20% is over its project row; the sign-off run takes more than its 200 CPU minutes; and power, the logic's flow, the planted faults and the datasheet are not built. Every row and part not met or built stands in `signoff/pending`.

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
| cp | `spice/cp.sp` | current-steering pump, six binary legs mirrored from vbn, every current device a stack of four 400 nm gates at one density, instance parameter `unit`; icp1 at unit 3, icp2 at unit 6; a start boost on its bias for a window after en, and code switches that open in standby |
| hold | `spice/hold.sp` | 12 pF loop capacitor to vdd, high-threshold isolation switch, standby follower behind a high-threshold gate, preset tap |
| bias_gen | `spice/bias_gen.sp` | replica-bias amplifier on a mirrored tail with a full-size replica, vbp buffer with its capacitor to vdd, fast-end clamp on vctrl |
| delay_cell | `spice/delay_cell.sp` | differential pair with symmetric loads, a fixed 900 Ω load on each output and three binary band capacitors, each off capacitor's plate tied to vdd through a weak switched resistor |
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

## Sequence

The control logic (`doc/control.md`) runs on ref_clk through eight states.

| State | What it does |
|---|---|
| reset | loop parked, then preset |
| preset | vctrl to mid-span for 32 cycles |
| band search | three successive-approximation steps and a final pair, 256-cycle counts against 256 |
| align | PFD and divider reset, released on one reference edge |
| lock | pumps on; lock after 64 clear cycles, loss at four misses in 16 or a count outside 251 to 261 |
| standby | hold switch open, ring, pumps and dividers off, codes kept |
| wake | 25 cycles of bias and ring start, then align, or a full search if one is requested |
| band_fail | loop held at preset until SEL is written |

Every accepted SEL write sets a search request, which the fail state, standby and the wake exit read first, so a write in any cycle from standby entry to wake exit runs a full search. A watchdog clocked by fb_clk counts fb edges since the last reference toggle it has seen through the synchroniser; at 32 edges it clears locked and gates the pumps at once, and the reference's return enters the failure path with a preset. The toggle moves only after fb has echoed its last level back through a second synchroniser, so fb sees every toggle at any fb rate; a free-running toggle aliased with fb near twice the reference period and flagged a running reference (`doc/failures.md`). Two toggles seen then lie at most three reference periods and four fb periods apart: 16 fb edges at the fastest fb, the ring's top of 9.73 GHz at ff over N = 10, and 19 at the logic bench's 1.2 GHz crossing case. We chose 32, over twice that. In lock (one fb edge a reference period) it trips 128 ns after the last reference edge, in which icp1 (8.8 µA at N = 16) can move the 12 pF hold by up to about 94 mV; the return runs from a preset, so that offset is not kept.

## Results

Every figure below is from the CI run of commit b89714a (`.ci/run` on a clean clone, whose `signoff run` ran every bench that a row names at tt, ss and ff, and then the crossing configuration at its four corners, 80.8 minutes on 8 cores and 416.7 CPU minutes: vco 33.6, model 111.3, loop 99.7, ripple 76.5, mismatch 11.9, logic 3.2, cp_start 3.1; crossings: vco and clamp 55.1, pump deck 18.5, cp_start 3.7; the deck benches' CPU from their run folders' file times). The vco bench, whose code did not change, took 1.69 times its CPU of the run of commit 3710eac, and its figures, the ripple figures and the pump deck figures are those of that run. "Transistors" is the ASAP7 schematic with 0.15 fF on every local net and junction areas on every device, with the device model's default junction parameters of 0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias, since the kit's cards give none; flicker noise likewise takes the device model's default coefficients. "Settling run" is the loop bench's run with a Verilog-A oscillator whose output is the divided feedback edge and every other loop block on transistors (lock_det left out, its input loads kept), "ten-cycle run" the loop-alone core of the whole transistor deck, stepped once the pumps' bias has settled, and "model" the fitted loop and its equations. `doc/second_core.md` gives the second core's figures in detail, `doc/wire_load.md` every margin with every wire load doubled, and `doc/results.md` the first core's run detail.

| Row | Limit | tt | ss | ff | Kind |
|---|---|---|---|---|---|
| vco_low: lowest frequency of band 7 over the span (GHz) | at most 2.5 | 1.4129 | 1.0631 | 2.1153 | transistors |
| vco_high: highest frequency of band 0 over the span (GHz) | at least 4.0 | 6.5207 | 4.5858 | 9.7296 | transistors |
| band_overlap (%) | at least 5 | 22.16 | 14.52 | 26.47 | transistors |
| pushing, worse of DC and 100 MHz (%/%) | at most 0.3 | 0.0220 | 0.0483 | 0.0179 | transistors |
| div_chain: divider runs with a wrong ratio (project row) | 0 | 0 | 0 | 0 | transistors |
| kv_4g: Kv at 4.0 GHz (GHz/V, project row) | at most 12 | 9.284 | 6.938 | 11.416 | transistors |
| band_drift: band 0's drift 60 ns after a step from band 7 (ppm a ns, project row) | at most 0.1 | 0.0005 | 0.0087 | 0.0006 | transistors |
| lock_tt, lock: largest phase error over the last 20 cycles (ps) | at most 10 | 3.192 | 1.689 | 3.293 | settling run |
| lock_count: cycles with a wrong count | 0 | 0 | 0 | 0 | ten-cycle run |
| lock_sign: cycles over 2 ps with wrong-sign charge | 0 | 0 | 0 | 0 | ten-cycle run |
| agreement: model against the ten-cycle run, share of the 50 ps step (%) | at most 20 | 2.47 | 2.42 | 2.05 | model against transistors |
| ripple_jitter: peak-to-peak TIE, 5 mV at 100 MHz through 0.5 Ω (ps) | at most 10 | 1.591 (ripple off 0.294) | 1.699 (ripple off 0.219) | 1.350 (ripple off 0.203) | loop-alone transistor deck, lock_det left out with its loads |
| bandwidth: least and most of 12 values (MHz) | 5 to 20 | 8.99, 13.43 | 6.70, 10.55 | 11.81, 15.71 | model |
| phase_margin: least of 12 values (deg) | at least 50 | 58.58 | 61.84 | 51.67 | model |
| jitter: budget after the trim through the RTL (ps rms, estimate from device noise) | at most 5 at ss | 2.30 | 2.60 | 1.58 | model |
| jitter_tt_ff, jitter_ss_margin (project rows) | 5 at tt and ff, 4.0 at ss | 2.30 | 2.60 | 1.58 | model |
| control_noise: control path at the nominal code (ps rms, project row) | at most 2.0 at ss | 1.32 | 1.43 | 1.05 | model |
| trimmed jitter with every flicker part ten times larger (ps rms) | | 2.45 | 2.83 | 1.71 | model |
| trim_optimum (stretch): above the least of the sweep (%) | at most 10 | 0.72 | 1.49 | 0.00 | model |
| relock: worst of N = 10 to 16, with the pumps' measured start (ns) | at most 1000 | 388 | 448 | 332 | model |
| monitor_3ps, monitor_8ps (%) | at most 25 | 4.38, 4.72 | 8.08, 5.68 | 5.33, 4.25 | model with transistor front-end figures |
| monitor_pwl: PWL edges through the transistor lines and comparators against the monitor model, largest deviation (binomial σ, project row, pending) | at most 3 | 1.86 | 2.49 | 3.84 | transistors against model |
| pump_start: pumps' bias within 1% after pump_en (ns, project row) | at most 40 | 23.3 | 34.3 | 14.9 | transistors |
| pump_standby: both pumps' supply current in standby at code 63 (µA, project row) | at most 1 at tt | 0.671 | | | transistors |
| pump_balance: worse pump's offset at zero mismatch (ps, project row, pending) | at most 1 | 1.61 | 1.37 | 0.51 | transistors |
| pump_balance_spread: 3σ over 30 seeds, icp1 and icp2 (ps, project row, pending) | at most 15 at tt | 50.8, 31.7 | | | transistors |
| lock_window_margin: lock_det's window less the spread and 15 ps (ps, project row) | at least 0 at tt | 8.2 | | | transistors |
| dj_3sigma_tt_ps: periodic jitter of the 3σ part plus the ripple (ps, goal, pending) | at most 10 at tt | 10.40 + 1.591 | | | transistors |
| logic_bench failures, logic_cases, logic_reset unknowns | 0, at least 8, 0 | 0, 36, 0 | | | RTL |
| power, standby_power, flow rows | | not built | | | |

With every wire load doubled (cwire 0.3 fF, `doc/wire_load.md`, on commit 7211a40, before the band plates' ties and the pumps' start boost) every row met there was still met at every corner; the thinnest margin was the phase margin at ss, 50.60 degrees against 50. The study has not run again on this commit.

### Phase noise by source

The budget's share of each source at the nominal code (ICP2 = 54), N = 16, 4.0 GHz, integrated from 10 kHz to 125 MHz (model bench in the same CI run), and the total at the code the trim through the RTL ends at. Each share is that source alone; a total is the quadrature sum of every source, the dividers, PFD and d2s included (each under 0.02 ps).

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| ring | 2.07 | 2.35 | 1.34 |
| replica amplifier | 0.93 | 1.05 | 0.71 |
| vbp buffer | 0.83 | 0.87 | 0.67 |
| hold switch | 0.27 | 0.36 | 0.21 |
| icp2 pump | 0.25 | 0.12 | 0.22 |
| icp1 pump | 0.20 | 0.17 | 0.21 |
| control path (pumps, bias, buffer, hold) | 1.32 | 1.43 | 1.05 |
| total at the nominal code | 2.45 | 2.75 | 1.70 |
| total at the trimmed code | 2.30 | 2.60 | 1.58 |

![phase noise at ss](doc/plots/phase_noise_ss.png)

### Crossings

The crossings are rows of a second configuration, `signoff/crossings.toml`, whose corners are ss at −40 °C; ff at 125 °C and 0.665 V; ss with R and C at −20%; and ff with R and C at +20%. `make test` runs it after the main configuration, so CI runs every crossing row on every landing. The vco bench runs there without pushing, drift and the wake (`--crossing`), which no crossing row reads. Figures from the same CI run (transistors):

| Row | Limit | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R and C −20% | ff, R and C +20% |
|---|---|---|---|---|---|
| vco_low (GHz) | at most 2.5 | 0.9613 | 2.3490 | 2.1822 | 0.9990 |
| vco_high (GHz) | at least 4.0 | 4.7079 | 9.4040 | 7.7248 | 5.9025 |
| band_overlap (%) | at least 5 | 22.10 | 19.18 | 7.28 | 40.01 |
| div_chain | 0 | 0 | 0 | 0 | 0 |
| kv_4g (GHz/V, pending at ff with R and C +20%) | at most 12 | 9.424 | 8.554 | 6.020 | 13.198 |
| ring_gain: the cell's least gain | at least 1.5 | 2.966 | 1.955 | 1.694 | 3.550 |
| pump_deck_end (ns) | at least 45 | 45 | 45 | 45 | 45 |
| pump_start (ns) | at most 40 | 32.3 | 17.5 | 18.4 | 30.7 |

Kv at 4.0 GHz at ff with R and C +20% is over the 12 GHz/V of the project row and stands in `signoff/pending` (design review X5). Each block's shortest bench also ran once at every crossing outside CI (`benches/crossings.py`, table in `doc/second_core.md`, section "Crossings of every block"). The kick bench's quick band-overlap estimate at ss with R and C −20% reads 2.81% where the vco bench, which judges the row, measures 7.28%, because the estimate places the six inner bands linearly (`doc/failures.md`); it stands in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine with the tools below installed.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, runs the loop bench at tt (fit, settling run, ten-cycle run, model step), prints its figures and writes `doc/plots/lock_tt.png`; it fails only when the runs did not complete |
| `make test` | installs the Python packages, compiles the Verilog-A oscillator, runs the pytest suite, then `signoff run` on `signoff/westrim.toml` and `signoff/crossings.toml` |

Other targets run outside CI:

| Command | What it does |
|---|---|
| `make bench B=NAME CORNER=tt` | one bench at one corner |
| `make lock-long` | the whole transistor deck until settled at tt, ss and ff side by side, several hours of CPU each |
| `make loop-tolerance BASE=FOLDER` | the tt settling run again at ten times tighter tolerances and half the step and pacing period |
| `make agreement-trim-ends BASE=FOLDER CORNER=tt` | the ten-cycle run and model step at ICP2_MIN and ICP2_MAX (design review R7) |
| `make logic`, `make logic-synth` | the logic bench, and a Yosys synthesis check of `rtl/` |
| `make cosim`, `make cold-start` | the d_cosim library of the control logic, and the cold start in the model deck from reset to the trim's first steps (`doc/cold_start.md`), about 40 to 48 CPU minutes |
| `make supply-step` | the supply-step case S1 at ss in the same deck, from reset, then 5% down and up once locked, about 3.5 CPU minutes |
| `make ripple CORNER=tt` | the ripple bench at one corner, as the sign-off run has it, about 15 CPU minutes at tt |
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
| `tests/` | pytest tests of the measurement code, the runner, the fit and loop equations, the monitor model against the RTL, the logic bench's parsers, and its planted RTL faults (`tests/faults/`), with their input cases |
