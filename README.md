# westrim

westrim is a 2.5 to 4.0 GHz clock IP for the mesh network-on-chip of a switch die, on the ASAP7 kit at 0.7 V. It is a self-biased integer-N ring PLL with a dual charge pump, fed by a 250 MHz reference, with an on-chip jitter monitor that will let the control logic trim the proportional-to-integral pump ratio to least jitter. Every analog block is a hand-written SPICE subcircuit of ASAP7 FinFETs. This is a pre-layout design on predictive models: nothing analog is drawn on ASAP7, and wire loads of 0.15 fF on every local net stand in for layout.

The whole loop locks at the typical corner on transistors. The control logic, the fitted loop model, the ripple and power benches and the other rows are not built yet and stand in `signoff/pending`.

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
| cp | `spice/cp.sp` | current-steering pump, six binary legs mirrored from vbn, used for icp1 and icp2 |
| hold | `spice/hold.sp` | 12 pF loop capacitor to vdd, high-threshold isolation switch, standby follower, preset tap |
| bias_gen | `spice/bias_gen.sp` | replica-bias amplifier, vbp buffer with its capacitor to vdd, start-up path |
| delay_cell | `spice/delay_cell.sp` | differential pair with symmetric loads and three binary band capacitors |
| ring | `spice/ring.sp` | four delay cells with one crossed link, parked in standby |
| d2s | `spice/d2s.sp` | AC-coupled differential-to-CMOS converter with duty-cycle balance |
| div2 | `spice/div2.sp` | TSPC divide-by-2 |
| div58 | `spice/div58.sp` | 5-to-8 counter with a preload, N = 2 x (5 + sel) |
| lock_det | `spice/lock_det.sp` | samples up and dn on delayed ref and delayed fb, reports early and late |
| coarse_dly | `spice/coarse_dly.sp` | monitor coarse line, 7-bit resistor-string DAC, starved stages |
| vcdl | `spice/vcdl.sp` | monitor fine line, 7-bit DAC |
| edge_cmp | `spice/edge_cmp.sp` | strong-arm edge comparator with two resolving stages |
| westrim_core | `spice/westrim_core.sp` | the analog top that joins them |

## Results

Every figure below comes from the named run of this repository. "Transistors" means the ASAP7 schematic with wire loads, "model" the behavioural ngspice loop. Rows not listed here are pending.

RESULTS_TABLE

## Simulation cost

CPU_TABLE

## Use

Two commands do all the set-up on a fresh machine with the tools below installed.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, runs the typical lock of the whole transistor deck, prints its figures and writes `doc/plots/lock_tt.png` |
| `make test` | installs the Python packages, compiles the Verilog-A oscillator, runs the pytest suite, then `signoff run signoff/westrim.toml` |

`make bench B=NAME CORNER=tt` runs one bench at one corner while designing. CI runs `.ci/run`, which installs the pinned Python packages, checks the tools, runs `make test` and prints `signoff/pending`.

The project needs these tools on the PATH: ngspice (45, with OSDI), OpenVAF, Verilator, Icarus Verilog, GNU make, Python 3.11 and `signoff`. `signoff` is the sign-off command of this machine. It judges every row of the specification against the locked limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`. The kit is read from `$PDK_ROOT/asap7`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, plus the `ring` and `westrim_core` parents |
| `benches/` | plain ngspice decks for each block, Python command benches (vco, kick, monitor_fe, loop, model_loop) and the measurement code `measure.py` |
| `model/` | Verilog-A oscillator, behavioural loop deck writer and the linear loop equations |
| `signoff/` | `westrim.toml`, the locked limits copy and the pending list |
| `doc/` | design review table, design failures, plots |
| `tests/` | pytest tests of the measurement code and the loop equations, with their input cases |
