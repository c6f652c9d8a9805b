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
| pfd | `spice/pfd.sp` | tristate PFD with reset delay and a clear input for wake |
| cp | `spice/cp.sp` | current-steering pump, six binary legs mirrored from vbn, instance parameter `unit`; icp1 at unit 1, icp2 at unit 2 |
| hold | `spice/hold.sp` | 12 pF loop capacitor to vdd, high-threshold isolation switch, standby follower behind a high-threshold gate, preset tap |
| bias_gen | `spice/bias_gen.sp` | replica-bias amplifier, vbp buffer with its capacitor to vdd, start-up path |
| delay_cell | `spice/delay_cell.sp` | differential pair with symmetric loads and three binary band capacitors |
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

Every figure below is from the CI run of commit CI_COMMIT (`.ci/run` on a clean clone, whose `signoff run` ran every bench that a row names at tt, ss and ff). "Transistors" is the ASAP7 schematic with 0.15 fF on every local net and no junction areas (they land with the second core, with the device model's default junction parameters of 0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias, since the kit's cards give none; flicker noise likewise takes the device model's default coefficients), "settling run" the loop bench's run with the Verilog-A oscillator and XSPICE dividers and every other loop block on transistors, "ten-cycle run" the loop-alone core of the whole transistor deck, and "model" the fitted loop and its equations. `doc/results.md` gives every run's detail, `doc/wire_load.md` the margins with every wire load doubled.

RESULTS TABLE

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
