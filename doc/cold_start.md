# Cold start and supply step in the model deck

We run the control logic against the fitted loop model in one ngspice deck (`benches/cold_sequence.py`): the RTL of `rtl/` compiled by Verilator into a d_cosim library (`make cosim`), and every analog block as a behavioural model from the corner's fit in `model/fits`. `make cold-start` runs it at tt from reset through band search, lock, the monitor's calibration and first estimate and the trim's first steps, and writes `doc/plots/cold_sequence_tt.png`; `make supply-step` runs the supply-step case S1 at ss. Every figure here is a model figure.

## Deck

| Block | Model in the deck |
|---|---|
| ring and dividers | `westrim_osc_div` of `model/osc.va`: the N = 16 fit's law taken to band 0, each band code adding a band step fitted over the other ratios' bands, the fit's pushing at N = 16; it gives the ring's phase as a sine and cosine and fb from its own divided phase, counting only while run is high and div_rst low |
| PFD | two XSPICE flip-flops with a 30 ps reset delay |
| pumps | current sources of the fit's up and down current a code at the N = 16 lock bias, switched by up, dn and pump_en |
| hold, bias | C1 to vdd, the preset tap to vdd − 0.375 V through 30 ns, the vbp buffer as the fit's gm_b and bias pole |
| lock_det | flip-flops that sample up at the reference and dn at fb, each delayed by the fit's quiet window on its side plus the PFD's 43 ps from the later edge to reset |
| monitor front end | linear coarse and fine lines through codes 0 and 127 of the monitor_fe bench at tt on commit 0d6f3a9 (242.3 ps and 10.51 ps a code; 33.4 ps and 0.584 ps a code), comparator offsets of +1.0 and −1.5 ps, and a seeded Gaussian edge jitter of 3 ps rms; each sampler reads the ring's level at its delayed edge |
| control logic | the RTL through d_cosim, clocked by the reference, outputs 500 ps after each reference edge |

The deck writes MON_N = 1 on the tenth reference edge, so the monitor counts N = 1024 with M and K scaled by it; this is the least count the register allows and puts the first estimate about 660 µs after lock instead of about 2.6 ms at the reset value of 4. Nothing else the logic runs on is shortened. SEL keeps its reset value, so N = 16.

Each fb edge bounds the solver's step to land 0.25 ps after it (`$bound_step` in the oscillator model), so the PFD acts on the edge's true time: on a free-running check every fb event lay 1.250 to 1.267 ps after the edge's integrated time, 1 ps of it the bridge's delay. The reference rises in 1 ps between two breakpoints, and each monitor sampler turns the ring's phase back from the time point at which it sees its delayed edge to the edge itself. Between events the step grows to 200 ps, where it follows only vbp's bias pole. This costs one or two points an fb edge, where the loop bench's settling run holds 2 to 6 ps over a window around every reference edge. On the first version of this deck, before the samplers took volts and on the logic and fits before their repairs, a 50 ps largest step reached lock at tt one reference cycle later than 200 ps (5.150 against 5.147 µs) for 25.1 against 15.1 CPU s over 10 µs. The VCD of the digital signals keeps 1 ps of time resolution, so phase errors read from it are whole picoseconds.

## Cold start at tt

The run of record is `make cold-start` on commit 580fb8f (the repaired logic with the echoed watchdog toggle, and the fits with pushing and lock_det's window; 1200 µs, 300 000 reference cycles, 2846.2 CPU s, one ngspice thread, beside a pytest run for part of its time). Its events match those of the run on commit b2511e6, before the watchdog's repair (2346.4 CPU s), to the nanosecond. The tt window is 77 ps lagging and 76 ps leading; the supply is constant, so the pushing plays no part. The plot is `doc/plots/cold_sequence_tt.png`.

| Event | Time (µs) | State and codes |
|---|---|---|
| reset release (rst_n) | 0.020 | |
| band search start | 0.159 | after 128 ns of preset, band 4 |
| band search end | 4.511 | bands 4, 2, 1, 2 tried; band 2 kept |
| lock | 5.055 | band 2; never lost in the run |
| calibration start (first coarse move) | 9.375 | coarse 64 |
| first estimate | 673.359 | 2.99 ps, against the 3 ps rms of edge jitter put in |
| first trim step | 673.363 | ICP2 54 to 55 |

After the first step the trim moved ICP2 one code every 75 to 101 µs, to 61 at 1197.1 µs, and its best estimate fell to 2.90 ps at ICP2 56 (774.4 µs); trim_done was not reached within the run. The phase error at the PFD stayed within 1 ps from lock to the end. A rehearsal on commit 86eec4f, with the same logic but no pushing and the deck's earlier flag delay of 50 ps, gave the same sequence within a few reference cycles (lock 5.147 µs, first estimate 3.03 ps at 673.211 µs, first trim step at 673.215 µs; 2433.9 CPU s).

## Supply step S1 at ss

We run S1 at ss, N = 16 (`make supply-step`, commit 580fb8f, 193.8 CPU s), from reset at the nominal ss supply, with the ss fit's pushing at N = 16 (+0.0057 %/%, vdd − vctrl held) and lock_det's quiet window at ss (116 ps lagging, 114 ps leading). The search ran from 0.159 to 4.511 µs and the loop locked in band 0 at 4.883 µs. Each step has a 1 ns edge and falls between reference edges. The phase error is fb less the reference at the PFD, read at 1 ps resolution; over the locked run before and between the steps it was 0.62 ps rms.

| Step | Time (µs) | Lock lost | Relock (ns) | Peak phase error after the step (ps) | Band search or band change |
|---|---|---|---|---|---|
| −5% to 0.95 | 30.0 | no | 0 | 7 | none |
| +5.3% to nominal | 40.0 | no | 0 | 6 | none |
| +5% to 1.05 | 50.0 | no | 0 | 6 | none |
| −4.8% to nominal | 60.0 | no | 0 | 7 | none |

The loop rides through every step in its own band, far inside the window, so S1 is met in the model at ss: no band search starts and lock is never lost.

An earlier form of the reference watchdog stopped every search at the nominal ss supply in this deck. Its toggle ran free on the reference, and fb at the preset in band 4 (7.896 ns a cycle) sampled the 8 ns toggle as still for about 38 fb edges, so the limit of 16 flagged a lost reference about 100 ns into every search (runs on commits 832dac7, b2511e6 and accf98a, which locked only after a 5% drop moved the ring off that rate). The toggle now waits for fb's echo (README, section Sequence; `doc/failures.md`), and the run above searches and locks at the nominal supply. The deck's preset holds vctrl at a fixed 0.375 V below the fitted vdd, a stand-in for the hold's tap.
