# westrim

westrim is a 2.5 to 4.0 GHz clock IP for the mesh network-on-chip of a switch die, on the ASAP7 kit at 0.7 V. It is a self-biased integer-N ring PLL with a dual charge pump, fed by a 250 MHz reference, with an on-chip jitter monitor that will let the control logic trim the proportional-to-integral pump ratio to least jitter. Every analog block is a hand-written SPICE subcircuit of ASAP7 FinFETs. This is a pre-layout design on predictive models: nothing analog is drawn on ASAP7, and wire loads of 0.15 fF on every local net stand in for layout.

The whole loop locks at the typical corner on transistors: from a 50 ps reference phase step the phase error at the PFD falls to within 7.1 ps over the last 20 of 30 reference cycles. At ss the loop is still 16.6 ps off after 30 cycles, and the ff lock run does not complete. The control logic, the fitted loop model, the ripple and power benches and the other rows are not built yet and stand in `signoff/pending`.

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

The table gives each figure with the run that made it. Rows not listed here are pending. "All-corner run" is `signoff sim signoff/westrim.toml BENCH` with no corner given, which runs the bench at tt, ss and ff side by side, on the committed files. "Transistors" means the ASAP7 schematic with wire loads, and "model" the behavioural ngspice loop.

| Row or figure | Limit | tt | ss | ff | Run | Kind |
|---|---|---|---|---|---|---|
| lock_tt, lock: largest phase error, last 20 of 30 cycles (ps) | at most 10 | 7.09 | 16.6 | no run (stops) | all-corner run, loop bench | transistors, whole deck |
| lock_count: cycles with a wrong feedback count | 0 | 0 | 0 | no run | all-corner run, loop bench | transistors |
| lock_sign: cycles over 2 ps with wrong-sign charge | 0 | 1 | 2 | no run | all-corner run, loop bench | transistors |
| settling to 10 ps after the 50 ps step (ns) | | 36 | never | no run | all-corner run, loop bench | transistors |
| output frequency, last 20 cycles (GHz) | 4.0 | 4.0006 | 4.0007 | no run | all-corner run, loop bench | transistors |
| vco_low: f_min (GHz) | at most 2.5 | 0.999 | 1.214 | 0.819 | all-corner run, vco bench | transistors |
| vco_high: f_max (GHz) | at least 4.0 | 7.946 | 5.138 | 12.43 | all-corner run, vco bench | transistors |
| band_overlap (%) | at least 5 | 126.9 | 84.4 | 158.0 | all-corner run, vco bench | transistors |
| pushing, worst of DC and 100 MHz (%/%) | at most 0.3 | 0.074 | 0.086 | 0.081 | all-corner run, vco bench | transistors |
| div_chain: divider runs with a wrong ratio, every band, both span ends | 0 (project row) | 0 | 0 | 0 | all-corner run, vco bench | transistors |
| Kv at 4.0 GHz (GHz/V) | | 32.0 | 17.5 | 49.9 | all-corner run, vco bench | transistors |
| ring and bias power at 4.0 GHz (mW) | 3.0 (budget) | 1.23 | 1.47 | 1.15 | all-corner run, vco bench | transistors |
| kick on vbp (ps/fC), Kp (GHz/V), Kp/Kv | | 9.63, 10.9, 0.341 | | | `signoff sim signoff/westrim.toml kick --corner tt` | transistors |
| gm_b (mS), bias pole (MHz) | | 0.284, 82.5 | | | same kick run | transistors |
| monitor fine step, average (ps) | 0.4 to 0.8 | 0.525 | 0.576 | 0.472 | monitor_fe bench, lines at ss and ff | transistors |
| monitor fine range (ps) | at least 50 at ff | 66.7 | 73.1 | 59.9 | same | transistors |
| monitor coarse range (ps) | at least 850 at ff | 1100 | 1293 | 944 | same | transistors |
| monitor coarse step, average and largest (ps) | largest at most 15 at ss | 8.66, 9.72 | 10.18, 10.76 | 7.43, 7.91 | same | transistors |
| coarse steps, largest over smallest | | 1.36 | 1.35 | 1.23 | same | transistors |
| comparator flip code, offset 3 sigma over 10 seeds (ps) | | 68, 0.95 | | | monitor_fe bench at tt | transistors |
| behavioural loop: final error, settling (ps, ns) | | 0.78, 24 | | | `model_loop` bench at tt | model |

The monitor figures come from runs of `benches/monitor_fe.py` at tt and of its line part at ss and ff, on the blocks as committed. The comparator window that this bench prints (0.0096 ps at tt) reflects only an assumed 2 mV of input noise, since the transient has no device noise, so it is not a measured window. The pushing row is the worse of DC pushing and pushing from 5 mV at 100 MHz on the supply, with bias_gen and the hold block in place and vdd − vctrl held, at the four output frequencies.

Block benches at tt (plain decks in `benches/`, one run each on the committed blocks):

| Block | Figures |
|---|---|
| refbuf | delay 12.2 ps rising, 13.2 ps falling, 10 to 90% edge 5.7 ps, loaded by the PFD, lock_det and coarse line |
| pfd | reset pulse 45 ps (plan: about 30 ps), no dead zone: up and dn 52.1 and 50.9 ps at zero error |
| cp | unit 0.63 µA, mid code 19.5 µA, full scale 37.7 µA with vbn at 0.4 V; up/down mismatch 1.2 to 1.6% at mid code, 2.8 to 3.2% at full scale |
| hold | preset settles within 2 mV in 49 ns; droop over 20 µs of standby 0.07 mV (0.05 mV at ss, 125 °C) |
| lock_det | fb lagging or leading by 30 ps: neither flag; by 60 and 200 ps: late or early alone |
| delay_cell | delay 27.9 ps, swing 352 mV at vdd − vctrl = 0.35 V |
| d2s | duty cycle 49.9% (49.8% ss, 49.9% ff), delay 39 ps, 64 µW with the 20 fF load |
| div2, div58 | ratios 10, 12, 14, 16 at every corner; d2s and div2 divide correctly to 12 GHz at tt and 8 GHz at ss; first fb edge on the (N − 1)th ring edge after reset |

The divider and buffer figures at ss and ff come from the same decks run at those corners.

## Simulation cost

We measured the cost of one device-step (one accepted time point of one BSIM-CMG device, Newton iterations included) on the vco bench's 4.0 GHz ripple transient of 130 devices: 20.2 µs at tt (3.2 Newton iterations a point), 28.1 µs at ss (6.4) and 15.5 µs at ff (3.1, at the halved step), in the all-corner vco run. The whole loop deck holds 878 devices. Its tt lock run of 134 ns at a 2 ps maximum step took 70,233 time points and 1503 s of transient analysis, 24 µs a device-step at 3.3 Newton iterations a point. With the preset search and the alignment run the loop bench costs about 32 minutes a corner, just over the 30 minutes at which the split form would be allowed.

| Bench | CPU at tt | at ss | at ff | Run |
|---|---|---|---|---|
| loop (preset search, alignment and lock runs) | 1935 s | 1894 s | stops early | all-corner run, loop bench |
| vco | 894 s | 850 s | 1220 s | all-corner run |
| kick | 132 s | | | `signoff sim` at tt |
| monitor_fe | 1404 s (two ngspice at a time) | 418 s (lines only) | 446 s (lines only) | monitor_fe runs |
| refbuf, pfd, cp, lock_det, hold | 33, 143, 217, 173, 49 s | | | block bench runs at tt |
| delay_cell, d2s, div2, div58 | 4, 71, 246, 422 s | 69, 200, 350 s (d2s, div2, div58) | 46, 275, 388 s (d2s, div2, div58) | block bench runs |
| model_loop | 13 s | | | `model_loop` bench at tt |

`signoff run` runs the benches that its rows name (vco and loop) at the three corners side by side. Our last complete CI run on a clean clone took 35 minutes of wall time on 8 cores, with an earlier set of pump codes. We keep the lock run whole rather than split into a behavioural settling run and ten transistor cycles, because it fits a CI run on 8 cores. On a 2-core machine the loop and vco runs would take over an hour and a half of wall time, and the split form would then be needed.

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
| `benches/` | plain ngspice decks for each block, Python command benches (vco, kick, monitor_fe, loop, model_loop), the measurement code `measure.py` and the plot scripts |
| `model/` | Verilog-A oscillator, behavioural loop deck writer and the linear loop equations |
| `signoff/` | `westrim.toml`, the locked limits copy and the pending list |
| `doc/` | design review table, design failures, plots (`doc/plots/lock_tt.png` made by `benches/plot_lock.py` from the tt loop run, `doc/plots/tuning.png` by `benches/plot_tuning.py` from the vco bench logs of the CI run) |
| `tests/` | pytest tests of the measurement code and the loop equations, with their input cases |

## Registers

The control logic (`rtl/westrim_ctrl.sv`) runs on ref_clk and is written through an 8-bit register port with a 5-bit address. A write takes effect on the reference edge that samples reg_we, and reg_rdata follows reg_addr without a clock. Every register keeps its value through standby.

| Address | Name | Access | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x03 | bit 0 trim enable, bit 1 monitor enable; bits 7 to 2 must be 0 |
| 0x01 | SEL | rw | 3 | divider select, N = 2 x (5 + SEL); a write starts a full band search and loads ICP1 for the new N |
| 0x02 | ICP1 | rw | 8 | integral pump code; a write of SEL loads 8, 8, 9 or 8 for SEL 0 to 3 |
| 0x03 | ICP2 | rw | 41 | proportional pump code, held within ICP2_MIN to ICP2_MAX; the trim writes its result here |
| 0x04 | ICP2_MIN | rw | 27 | lowest code the trim may use |
| 0x05 | ICP2_MAX | rw | 63 | highest code the trim may use |
| 0x06 | MON_N | rw | 4 | monitor count N in units of 1024, 1 to 16 |
| 0x07 | MON_M | rw | 200 | monitor M per 4096 counts of N, 1 to 255 |
| 0x08 | MON_K | rw | 41 | monitor K per 4096 counts of N, 1 to 255 |
| 0x10 | STATUS | r, bit 3 w1c | 0x00 | status bits below |
| 0x11 | BAND | r | 4 | band in use or under trial |
| 0x12 | EST_LO | r | 0 | monitor estimate, bits 7 to 0 |
| 0x13 | EST_HI | r | 0 | monitor estimate, bits 15 to 8 |
| 0x14 | STATE | r | 0 | sequencer state: 0 reset, 1 preset, 2 band search, 3 align, 4 lock, 5 standby, 6 wake, 7 band_fail |

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | locked | lock declared and not lost since (also the locked pin) |
| 1 | band_fail | a full band search after two failed attempts did not lock; the loop is held in reset until SEL is written |
| 2 | monitor_fail | the last calibration or measurement hit a code clamp or the iteration cap |
| 3 | write_error | a write was refused or clamped; cleared by writing 1 to this bit |
| 4 | trim_done | the last trim ended at the code of least estimate |
| 5 | searching | a full band search is running |

The monitor receives N as MON_N x 1024 and M and K as MON_M x MON_N / 4 and MON_K x MON_N / 4 (rounded down), so M/N and K/N stay fixed when N changes. The defaults give N = 4096, M = 200 and K = 41. The estimate is the dead zone in fine steps with 8 fractional bits, the value of least estimate after a trim.

These writes set write_error:

| Write | Result |
|---|---|
| SEL above 3, MON_N of 0 or above 16, MON_M or MON_K of 0 | refused, no band search |
| ICP2_MIN above ICP2_MAX, ICP2_MAX below ICP2_MIN | refused |
| a pump code above 63 | clamped to 63 (then refused if it breaks the ICP2 limits) |
| ICP2 outside ICP2_MIN to ICP2_MAX | clamped to the nearer limit |
| CTRL with a reserved bit set | bits 1 and 0 are written |
| a read-only or unmapped address | ignored |

A write of ICP2_MIN or ICP2_MAX that leaves ICP2 outside the new range moves ICP2 to the limit.

### Sequence

After reset the logic enables bias, ring and dividers with vctrl preset to mid-span for 128 ns, then searches the band. The search tries band 4, 2 or 6, then the odd neighbour (a successive approximation, where a count above target keeps the bit, since a higher band adds capacitance), and then the other band of the final pair. Each trial waits 16 reference cycles and counts fb_clk edges over 256 reference cycles against a target of 256, and the band with the count nearest 256 is kept. The logic then resets the PFD and the divider for two cycles, releases both on one reference edge and enables the pumps on the next.

Lock is declared after 64 consecutive reference cycles with early and late both clear. Once locked, loss of lock is four misses within 16 cycles or a 256-cycle count outside 251 to 261 (±2%). The first failure after a loss of lock retries in the same band with the pumps running. Any other first failure (no lock within 2048 cycles, or no fb edge for 64 cycles) presets vctrl and retries in the held band. A second failure runs a full band search and a third sets band_fail. Lock clears the failure count.

Standby opens the hold switch and stops pumps, ring, bias, dividers, the fb counter and the monitor. Wake closes the hold switch with bias and ring on and pumps off, waits 25 reference cycles (100 ns), then aligns as above and masks loss of lock for 128 cycles. Wake runs no band search unless standby cut a search short. A failure after wake follows the same retry order.

Each edge_cmp is clocked by its delayed reference and samples clk_out, so hit_top and hit_bot are 1 when the output was high at the delayed edge. They show that decision two delayed edges later and hold it for a reference period. The logic inverts them on the way into the monitor, which counts a hit when the delayed edge leads the output's rising edge, and every window waits 48 reference cycles after a code change, well past the comparators' pipeline.

Once locked, the monitor calibrates and measures, and the trim steps ICP2 one code at a time, starting upwards and waiting 256 cycles before each measurement. It keeps going while the estimate falls. A rise, an equal estimate or a limit returns ICP2 to the best code, and the trim turns once if the first direction brought nothing. It ends with both neighbours of the best code measured higher or outside the limits. A monitor failure restores the best code and ends the trim.

fb_clk edges reach the reference domain through a 12-bit Gray counter clocked by fb_clk, sampled by a two-flop synchroniser and decoded to binary. Each fb edge changes one bit, so a sample taken during an edge reads either neighbour count. In the logic bench we check the count against the edges the bench drives, at one, near one and 4.8 edges a reference cycle, with fb edges on the reference edge and 1 ps to either side, and we check that every counter step changes exactly one bit.
