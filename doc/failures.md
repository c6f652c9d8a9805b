# Design failures

Each entry is a failure met while building westrim, with its cause and the fix. Entries are grouped by block and kept short.

## Loop on transistors

- **First transistor lock run rang for 20 cycles.** With both pumps at code 32 the 50 ps step crossed zero after 12 reference cycles and overshot to −22 ps, so the last 20 cycles held 21.6 ps of error. The ring's Kv came out near 32 GHz/V against the plan's 6 GHz/V, while the kick on vbp gave only 9.7 ps/fC, so the integral path was five times too strong for the proportional one (damping near 0.25). We took the codes from the kick bench instead: icp1 at code 12 and icp2 at full scale.
- **Second lock run counted two sign errors.** With icp1 at code 12 the loop settled to 7.1 ps, but two cycles at +6.0 and +3.7 ps took charge of the wrong sign. A small net charge per cycle that does not scale with the code (switch charge and leakage on vctrl) shifted the loop's balance point to +2.8 ps, so a few ps of lag above 2 ps still took source charge. A per-cycle fit of that run (proportional kick 0.13 of the error a cycle, balance point 2.8 ps, rms residue 0.05 ps) showed that raising icp1 alone would cut the offset but leave the loop underdamped, with icp2 already at full scale. We halved the vbp buffer of bias_gen, which doubled the kick to 19 ps/fC with the bias pole still near 77 MHz, and moved icp1 to code 32.
- **Third lock run ended at 18.4 ps.** With the doubled kick and icp1 at code 32, the error fell from 50 ps to 0.7 ps in four cycles but ran on to −18.4 ps and recovered slowly. The same per-cycle fit (rms residue 0.28 ps) put the balance point at −7.4 ps, against +2.8 ps at code 12. The pumps' net charge per cycle at zero error has a fixed part and a part that grows with the code (up/down mismatch during the overlap of the reset pulses), and the two cancel near code 14. We moved icp1 to code 14, where that fit gave damping near 1 and a balance point within about 1 ps of zero.
- **Fourth lock run (CI run, code 14) ended at 13.8 ps, and the ss run at 12.1 ps with two sign errors.** A joint fit of the code 14 and code 32 runs (rms residue 0.8 ps) showed a balance point near −8 ps that hardly moves with the code, so the two-point offset model of the third run was wrong. With the doubled kick and a weak integral path, the loop also leaves a slow tail of p/a cycles after its undershoot. We went back to the first vbp buffer (9.6 ps/fC) and icp1 at code 12, the only setting that met the lock row at tt, and left the cause of the offset (which moved from +2.8 ps to −8 ps with the vbp buffer) to the next revision of the pumps and bias generator.
- **First compared error was 37 ps, not 50 ps.** The lock run placed the reference source 50 ps before the fb edge of the alignment run, but refbuf delays the reference by about 13 ps before the PFD. The alignment run now drives the reference too and measures the refbuf delay, and the lock run subtracts it.
- **Whole-deck operating point failed** once the monitor and the final pumps were in. Gmin and source stepping both failed, or the transient died a few hundred ps later with "timestep too small". The lock deck now parks the bias and ring (run low) and the pumps (pump_en low) through the operating point, as the sequencer does after reset, and enables them in the transient. The operating point then converges by source stepping.
- **Whole-deck operating point failed at ff**, even with the bias and ring parked, and also when solved alone with 100 MΩ from every node to ground. With 1 MΩ it converged, but the transient from it stopped 9.7 ns later with "timestep too small". The lock bench now falls back to a start from zero node voltages (uic) with the loop capacitor and the supply preset, in the alignment and lock runs alike. Without the supply in the preset, C1 started uncharged and lifted vctrl to 1.1 V. With it, the ff alignment run still stops at 2.6 ns with "timestep too small" at the 2 ps step. The vco bench gets past the same fault by halving the step, which would double the 30 minutes of the ff lock run. This is still open, and the ff lock figures stand in `signoff/pending`.
- **The whole deck's operating point takes 45 s.** Dynamic and true gmin stepping fail on the flip-flops of the deck, and ngspice falls back to source stepping. We left it, since it costs under a minute a run.

## Oscillator core

- **Ring far too fast.** With no load capacitors the ring ran at 30 to 37 GHz, because the ASAP7 devices are tiny. A fixed 40 fF load per output plus band capacitors of 5, 10 and 20 fF brought it into range.
- **Replica headroom.** At 0.5 V of control, vbp ended 38 to 52 mV away from vctrl and the frequency saturated. A stronger amplifier and tails fixed the tracking, and the control span was limited to 0.25 to 0.45 V of vdd − vctrl.
- **Slow bias pole.** With the replica's load gated by vbp, a kick on vbp travelled through the amplifier into vbn, which gave a slow tail and a 21.6 MHz bias pole. The replica's load is now gated from vctrl, as in Maneatis's bias generator, so vbn is left alone.
- **100 MHz pushing of 0.14 to 0.16 %/%.** With 1 pF on vbn the amplifier could not follow the ripple. 50 fF on vbn and four times the amplifier's tail current gave 0.05 to 0.07 %/%.
- **Proportional gain too weak.** A half-scale vbp buffer gave gm_b of 2.3 mS and only 1.2 ps/fC, which would need 170 µA of icp2. A 1/16-scale buffer with 0.5 pF on vbp gives 0.28 mS, 9.6 ps/fC and an 82 MHz pole.
- **Time step aborts.** ngspice stopped with "timestep too small" at 3 to 4 ps maximum steps at tt and 2 ps at ff, where the models return NaN. The benches use a 2 ps maximum step, and the vco bench halves it and reruns a run that stops early.
- **Operating point failed at ff.** At −40 °C the operating point failed through NaN. The benches park the ring with its own en during the operating point and enable it after 20 ps.
- **vctrl collapsed at wake in the bench.** The hold block's capacitor node had no defined start, so vctrl fell from 0.35 V to 0.15 V. The benches set that node with vctrl at the start.

## Output buffer and dividers

- **d2s duty cycle of 43.7 to 47.7% in the first cut.** An nmos-only feedback switch at the far end of the bias resistor rectified the swing and shifted the bias by about 38 mV, and the 2:2 and 12:12 inverters tripped at 0.337 V. A full pass gate on the inverter side, high-threshold parking devices and 4:3, 5:4 and 14:12 fin ratios give 49.7 to 50.0% at every corner.
- **The first d2s bench measured a settling bias.** Its pulse sources started at a rail, so the AC-coupled bias was still settling during the window. The sources are now sines that start at their mean.
- **Operating point failed at ff** with "trouble with node rst". With en high, d2s rests at its trip point, so the dividers behind it see a mid-rail clock, and nodes between two off devices have almost no conductance at −40 °C. The divider benches set the clock low with `.ic` and use `rshunt`.
- **Divider transients stalled** with "timestep too small" when rst was driven through 100 Ω onto bare gates, a 0.2 ps node. The benches drive rst through 1 kΩ and 2 fF of wire, as a logic output would.
- **Bench logic.** Counts compared as floats ended a sweep early, a crossing count passed a d2s output that swung only 0.13 to 0.53 V at 20 GHz, and a failed run could pass the stop check on the previous run's vectors. Counts are rounded, outputs must swing rail to rail within 10%, and each run starts with `destroy all`.
- **div58 in every vco run** nearly tripled the cost of a step. It sits only in the band-sweep runs, where the chain's ratio is checked.

## Monitor front end

- **Coarse step of 31 ps at the top bit**, against a 7 ps average, with pmos-only bypass switches whose resistance rose at the lower string nodes. Transmission gates with binary-scaled widths fixed it.
- **Coarse line not monotonic at 125 °C.** Off slvt bypass gates leaked across the string, most at the top segment, and the 63 to 64 step fell to −0.2 ps at ss. lvt gates of 128 to 2 fins give 8.6 ps there.
- **Fine line unit resistor no larger than the bypass gates.** With a 2:1 mirror the fine line needed about 400 Ω a unit. A 1:4 mirror into the stages raised it to 3.6 kΩ.
- **Comparator offset of 3.4 ps (3σ)** against a mid-supply divider threshold, because the threshold-side input sat near threshold. Comparing d with its own complement gave 1.0 ps, then 0.95 ps with the input buffer below.
- **Clock kickback onto the line output.** Fine steps measured at the d pin ran 0.28 to 1.19 ps at ss and ff near the clock edge, because the latch's clock edge kicked back through the input pair. A two-inverter input buffer inside edge_cmp gives 0.45 to 0.66 ps over corners.
- **Bench stop check** compared the end time against an unrounded stop time and failed a good run. The stop time is rounded before it is written.

## Loop model

- **OpenVAF drops the initial condition of `idt` after the operating point.** The phase jumped to zero at the first step, so the first fb edge came about 100 ps early. The start phase is now added outside the integral.
- **ngspice's `echo` prints five digits.** The check that a run reached its stop time failed on complete runs. The deck now prints the shortfall in ps.
- **Reference PWL times printed with seven digits** rounded the edges by about 1 ps at 1 µs. Times are now printed with 13 digits.
- **`rusage` prints nothing in batch mode.** CPU time is taken from the ngspice child's resource usage instead.

## Measurement code

- **kick bench edge pairing.** A reference edge less than one shift before the stop time lost its kicked partner and was paired with the previous edge. Reference edges within a quarter period of the end are left out.
- **A paired wrdata file was read as single-scale.** Two vectors in pairs give four columns, the same as a single-scale file with three names. In single-scale mode a column equal to time is now refused.
- **A fitted period hides ripple.** A least-squares period over a few ripple cycles absorbs part of a sinusoidal TIE, about half of it over four periods. Benches pass the exact locked period 1/(N·250 MHz) to `tie`.

## Reference buffer, PFD, pumps, hold and lock detector

- **PFD bench stopped with "timestep too small"** where ref and fb edges coincide, at a 2 ps maximum step. A 1 ps maximum step fixed it.
- **Pump bench started with `uic`** began the replica loop and dump buffer from 0 V, and the pumps gave 100 to 200 µA of the wrong sign. The bench now solves the operating point, with `.ic` only on the load capacitors.
- **Up/down mismatch of 10% at the top of the span** with plain mirrors, and longer channels barely helped. A replica leg and an amplifier that trims the sink diode brought it to about 1%, and matching the replica's switch current density to mid code gave 0.3 to 0.6% at DC.
- **lock_det flagged 30 ps both ways** with a 94 ps delay, because the PFD's clock-to-up (26 ps) and reset width (45 ps) add to the sampled pulse. A 141 ps delay missed 60 ps. Sixteen stages (about 125 ps) flag 60 ps and not 30 ps.
- **Operating point of the flip-flop benches failed** with gmin and source stepping. A 1 GΩ `rshunt` in those benches fixed it. It is left out of the hold bench, where it would leak from C1.
- **Preset settling took 124 ns at ss**, because switches of 440 to 690 Ω dominated. Wider switches and retuned resistors gave 49 ns at tt and 72 ns at ss.
