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
- **Settling run at chgtol 1e-19 took 1 ps steps where nothing switched.** With reltol 1e-4, vntol 1e-9 and chgtol 1e-19 the loop bench's settling deck (behavioural oscillator, transistor PFD, pumps, hold, bias and lock detector) stepped near 1.1 ps through the quiet part of every cycle, about 21 ms a point, so a 130-cycle run would have taken hours. The charge test of every small device charge sat at chgtol, and with chgtol at 1e-14 or 1e-16 the quiet steps reach the maximum step. A trial tt settling run at reltol 1e-4 still took 930 s for 34 cycles, so the loop decks now use reltol 1e-3, vntol 1e-9 and chgtol 1e-16, and a tighter rerun (reltol 1e-4, vntol 1e-10, chgtol 1e-17 at half the step) checks them. That check at tt has not finished yet.
- **A breakpoint grid for the oscillator bridge cost four points per breakpoint.** The adc_bridge behind the behavioural oscillator sees a crossing only at the next time point, so fb moves by up to one step. A PWL grid of 0.5 ps breakpoints around each reference edge held the step, but ngspice cuts the step to a tenth after each breakpoint, which gave about 1300 points a cycle. A sine and a cosine on two capacitors, switched on around each edge, now pace the step by their truncation error instead.
- **Settling deck stopped with "timestep too small" at 10 and 40 ps maximum steps.** Both stops came while the PFD switched on an fb edge, after the step had grown back from a breakpoint to 8 to 10 ps, where the models return NaN as in the vco and lock benches at 3 to 4 ps. A slower pacing pair now holds the step near 2 ps from 40 ps before to 200 ps after every reference and fb edge.
- **fb drifted 8 ps a cycle before the step** in a trial settling run with the oscillator's voff at zero. bias_gen holds vbp about 0.8 mV below vctrl at tt, which Kp turns into 0.2% of frequency. The behavioural oscillator now takes the vbp offset of the model bench's fit.
- **Settling run at tt ended 12.5 ps off, against the 10 ps bound of the lock row.** A trial settling run with codes 12 and 32 (reltol 1e-4, fallback fit) balanced near +1.5 ps. The sign-off settling run at tt with icp1 code 8 and icp2 code 41 undershot to −10.1 ps at cycle 16 after the 50 ps step and settled at a static +10.4 to +12.5 ps, with a final error of 12.52 ps and a drift of −0.41 ps over the last 20 of 184 cycles. C1's charge per cycle was −1.5 aC/ps × (error − 12 ps), so the pumps balanced at +12 ps and three cycles at +2 to +9 ps took charge of the wrong sign. That run read the pump cell from before the delayed dump switch (11.4 ps of icp1 balance at tt in the pump bench) and the hold block from before its standby gate, With the final pump and hold cells, the CI run's settling runs end at 4.69, 3.56 and 2.59 ps at tt, ss and ff, settling to about −3 to −5 ps at tt, so the lock rows are met.
- **The sign-off loop bench at tt ran out of time.** It stopped at its 90-minute wall-time limit in the ten-cycle run, after the fit (96 s of CPU) and the settling run (1349 s), so sign-off measured none of the rows lock_tt, lock, lock_count, lock_sign and agreement. The ten-cycle figures below come from the same decks run outside sign-off. The bench's run time at tt is still open.
- **The ten-cycle run did not start in lock, so the agreement row read 99.3%.** The long tt run from the fit's preset vctrl (0.369194 V) fell from 55 ps by only about 3 ps a cycle. The ten-cycle run outside sign-off, started at the settling run's final C1 voltage (0.369357 V) with the alignment on the second fb edge, saw the error grow from 50.06 to 57.71 ps over seven cycles while C1 took charge of the right sign (−73 to −86 aC a cycle), with no count or sign errors, while the model deck fell from 49.66 to 7.03 ps, which gave a step agreement of 99.32% against the 20% limit. At Kv = 32 GHz/V the start is in lock only if vctrl is within about 0.03 mV of the ring's own lock voltage, and the settling run's final voltage was 0.16 mV above the fit's, so the row measured a frequency error of about 0.2% that the weak integral path removes slowly, not the step response. We propose to measure the fb period in the alignment run with the PFD in reset, trim the preset vctrl by the frequency error over Kv and align again (about 400 s more), and this is still open. With the final pump and hold cells the CI run gave 66.3% at tt, where the whole deck's error falls by only about 1 ps a cycle (50 to 40 ps over ten cycles) against 6 to 7 ps in the model, and 337% at ss, where it grows.
- **The model step of the ten-cycle run failed its own setup check.** The model deck ran only ten cycles after its step, and the loop setup refuses fewer than 20, so the run stopped after the ten-cycle figures. The model step now runs 20 cycles and compares the first ten.
- **The whole deck corrects the step more slowly than the settling run.** In the long tt run the error went 50.0, 54.9, 52.7, 49.7 and on to 30.7 ps over 14 cycles, against 42.1, 34.5, 25.8, 19.1 and 13.8 ps in the settling run. C1's charge is about −1.0 aC/ps × (error − 7 ps) in the whole deck and −1.5 aC/ps × (error − 12 ps) in the settling run, so icp1 gives about two thirds of its DC current with the ring running, and the proportional correction is under half the kick bench's (vbp steps of −0.84 mV at 52.7 ps of error, as in the settling run, move the error by only about 3 ps a cycle). The settling run loads vbn and vbp with static gates only, so ring activity on vbn does not reach its pumps, and the cause in the whole deck is not traced yet.
- **Wrong-sign charge in the first two compared cycles of the whole deck.** To save 4 ns, the alignment took the first fb edge after the release as the first compared edge, 3.8 ns after pump_en rises. C1 then took +86 and +76 aC in the two ns after pump_en with the PFD still in reset, and +29.6 and +5.3 aC on the first two pump pulses at +50 and +55 ps of error, where about −45 aC was due, so the long tt run counted two sign errors. The pumps' sinks take about 8 ns after pump_en to come up, and the alignment again takes the second fb edge, 7.8 ns after pump_en.
- **The ten-cycle run started off the whole deck's own frequency, before its bias had settled (agreement 66.3, 337 and 225% in the CI run; one sign error at ff).** Free runs of the whole deck from the settling run's final C1 voltage, with the PFD in reset for 64 ns, showed two causes. vbp settles from wake for about 25 ns, so the fb period was still 8 ps (tt) to 41 ps (ss) long at the release. Once settled, the ring ran 0.158, 0.83 and 0.57% slow (tt, ss, ff), which the settling run's vctrl does not see, since its oscillator is the fitted one. The first compared edge at ff came 7.7 ns after pump_en, before the pumps were up, and took +19.8 aC at 25 ps of error. This was the third attempt at the agreement row. The ten-cycle run is now one staged run in ngspice's pipe mode (`spice_run.staged`). The deck runs free to 30 ns. C1 is then trimmed up to twice, by a 1 ns current pulse sized from the fb period over Kv, each trim measured 6 ns after it. The reference train and the PFD release are then set by `alter`, 50 ps ahead of the fb edge that the trimmed period gives. Trial runs from the CI run's fits and settled voltages gave agreement 8.09% at ss (2 ps step) and 7.95% at ff (1 ps), with no count or sign error. The sign-off loop runs of the final state gave 2.84, 0.98 and 8.19% (tt, ss, ff), with no count or sign error.
- **Staged runs stopped "short" of their stop time.** ngspice's `stop when time = T` can end on the last point before T, and the staged runner took that for a failed run and repeated the tt and ss ten-cycle runs at the retry step, twice in vain. It now accepts a stop within 5 ps of T; a NaN stop still shows "timestep too small" in the log and fails.
- **The whole deck stops at 3 and 4 ps at tt and at 2 ps at ff.** Start checks at the loop tolerances stopped with "timestep too small" at 17.9 ns at tt (just after the release) and at 29.8 ns at ff; 1.5 ps runs at ff. At ss a ten-cycle run at 4 ps followed the model within 1 ps a cycle and took half the points of the 2 ps run. The ten-cycle run takes 2, 4 and 1.5 ps (tt, ss, ff), each with a retry at 1, 2 and 1 ps.
- **The tolerance check failed: the settling run's final error moved by 1.13 ps at ten times tighter tolerance.** The tt rerun at ten times tighter tolerance and half the step and pacing period (`make loop-tolerance` against the CI run's settling run) ended at 3.57 ps against 4.69 ps, and 23 cycles near the balance point changed the sign of their charge. C1's charge against the phase error was the same in both runs over the last 60 cycles (balance point −3.26 and −3.21 ps, slope −1.43 and −1.55 aC/ps, residue 0.12 and 0.00 aC), and every flipped cycle lay within 1.1 ps of the balance point with under 2 aC of charge, so the charge was resolved. The difference was fb's timing: fb's period spread by 0.78 ps rms against 0.20 ps, because the step at the oscillator edge that makes fb was 1.8 ps, not the 0.7 ps that the fast pacing was meant to hold. At reltol 1e-3 a pacing sine holds the step near a twentieth of its period, not a fiftieth. The fast pacing period is now 14 ps. The rerun against the new settling run moved the final error by 0.255 ps, with the same balance point (−3.21 ps) in both runs, but ten cycles within 0.3 ps of that point and with at most 0.5 aC still changed sign, so the check still fails as written (second attempt). Any two runs whose errors differ by a few tenths of a ps will split such cycles, so tighter tolerances alone cannot clear it. The cycles drop out of the count only when the balance point lies within the 2 ps at which a sign is judged, which needs the pumps' static offset (−3.2 ps at tt, `pump_balance`) taken out.
- **Wrong-sign charge at ff with icp2 at ICP2_MAX.** The ten-cycle run at code 63 brought the error from 50 to 2.9 ps in ten cycles, and its last two cycles, at 4.75 and 2.91 ps, took +1.2 and +1.4 aC. The pumps' balance point at ff lies above those errors (icp1 balance 6.3 ps). The nominal code's run stays above it within its ten cycles. The pump's balance at ff is open under `pump_balance`.
- **The ss ten-cycle runs at the trim ends stopped at 4 ps.** At codes 27 and 63 the whole deck stopped with "timestep too small" at 68.9 ns, near the PFD's release, and ran again at the 2 ps retry step; the nominal code's run completed at 4 ps.

## Oscillator core

- **Ring far too fast.** With no load capacitors the ring ran at 30 to 37 GHz, because the ASAP7 devices are tiny. A fixed 40 fF load per output plus band capacitors of 5, 10 and 20 fF brought it into range.
- **Replica headroom.** At 0.5 V of control, vbp ended 38 to 52 mV away from vctrl and the frequency saturated. A stronger amplifier and tails fixed the tracking, and the control span was limited to 0.25 to 0.45 V of vdd − vctrl.
- **Slow bias pole.** With the replica's load gated by vbp, a kick on vbp travelled through the amplifier into vbn, which gave a slow tail and a 21.6 MHz bias pole. The replica's load is now gated from vctrl, as in Maneatis's bias generator, so vbn is left alone.
- **100 MHz pushing of 0.14 to 0.16 %/%.** With 1 pF on vbn the amplifier could not follow the ripple. 50 fF on vbn and four times the amplifier's tail current gave 0.05 to 0.07 %/%.
- **Proportional gain too weak.** A half-scale vbp buffer gave gm_b of 2.3 mS and only 1.2 ps/fC, which would need 170 µA of icp2. A 1/16-scale buffer with 0.5 pF on vbp gives 0.28 mS, 9.6 ps/fC and an 82 MHz pole.
- **Time step aborts.** ngspice stopped with "timestep too small" at 3 to 4 ps maximum steps at tt and 2 ps at ff, where the models return NaN. The benches use a 2 ps maximum step, and the vco bench halves it and reruns a run that stops early.
- **Operating point failed at ff.** At −40 °C the operating point failed through NaN. The benches park the ring with its own en during the operating point and enable it after 20 ps.
- **vctrl collapsed at wake in the bench.** The hold block's capacitor node had no defined start, so vctrl fell from 0.35 V to 0.15 V. The benches set that node with vctrl at the start.
- **Ripple run stopped at its own last point.** The tt vco run stopped in push25_ripple with "Timestep too small" (timestep 2.5e-24 s at 21.5 ns) and ngspice exit 1, because the stop time, 1.5 ns plus two ripple periods, fell on a breakpoint of the supply's sine. The earlier runner ignored the exit code once the data reached the stop, so the failure went unseen. The ripple run now stops 5 ps past the fit window, off every source breakpoint, and the runner treats any non-zero exit as a failure.
- **Operating point search stalled at ss.** The ss vco run failed with "3.5 GHz not reached within 1% in band 0". The search took the wake run's frequency as a third point of band 0 at mid-span, but that run's vctrl still settles through 1 kΩ into the 12 pF hold after wake, so its frequency lay about 4% under a steady run at the same control and the quadratic through it pointed each step back towards it (3.72, 3.67, 3.66 and 3.65 GHz against 3.5). A steady band 0 run at mid-span of 8 periods now gives the third point, and the wake run gives none.
- **DC pushing read from a pair of runs at two steps.** In the all-corner vco run of 14:56, push40_up stopped at 4 ps and ran at 2 ps while push40_dn ran at 4 ps. The trap rule's own frequency error differs by about 0.1% between the two steps at 4 GHz, so DC pushing at tt and 4.0 GHz read 0.0355 %/% against 0.0106 %/% in the two runs before, where both halves shared a step. The bench now repeats the coarser run of a pair at the finer run's step and reads DC pushing and Kv from the matched pair (0.0108 %/% at tt in the final all-corner run). The row's worst figure, the 100 MHz ripple at 2.5 GHz, was not affected.
- **The vco bench still misses the cost aim of design review V6.** The committed bench cost 894, 850 and 1220 s at tt, ss and ff in the CI run, about 44, 30 and 79 million device-steps. With gmin stepping off, a step cap per corner, shorter guess and ripple runs and a quadratic search for the operating point, the final all-corner vco run took 18.0, 15.6 and 31.5 million device-steps with every row met, about 6, 7 and 8 CPU minutes a corner at the CI's cost per step, against the aim of 5 minutes. The rest is the slow-end divider runs, whose step the models' NaN in div2 holds at 3 to 4 ps, so this is open until the divider runs at 8 ps.

## Output buffer and dividers

- **d2s duty cycle of 43.7 to 47.7% in the first cut.** An nmos-only feedback switch at the far end of the bias resistor rectified the swing and shifted the bias by about 38 mV, and the 2:2 and 12:12 inverters tripped at 0.337 V. A full pass gate on the inverter side, high-threshold parking devices and 4:3, 5:4 and 14:12 fin ratios give 49.7 to 50.0% at every corner.
- **The first d2s bench measured a settling bias.** Its pulse sources started at a rail, so the AC-coupled bias was still settling during the window. The sources are now sines that start at their mean.
- **Operating point failed at ff** with "trouble with node rst". With en high, d2s rests at its trip point, so the dividers behind it see a mid-rail clock, and nodes between two off devices have almost no conductance at −40 °C. The divider benches set the clock low with `.ic` and use `rshunt`.
- **Divider transients stalled** with "timestep too small" when rst was driven through 100 Ω onto bare gates, a 0.2 ps node. The benches drive rst through 1 kΩ and 2 fF of wire, as a logic output would.
- **Bench logic.** Counts compared as floats ended a sweep early, a crossing count passed a d2s output that swung only 0.13 to 0.53 V at 20 GHz, and a failed run could pass the stop check on the previous run's vectors. Counts are rounded, outputs must swing rail to rail within 10%, and each run starts with `destroy all`.
- **div58 in every vco run** nearly tripled the cost of a step. It sits only in the band-sweep runs, where the chain's ratio is checked.
- **d2s dummy driver stopped the divider decks.** The vco bench's band 7 slow-end divider deck at tt stopped with "timestep too small" at 4, 8 and 16 ps maximum steps at a d2s output edge, and a d2s and div2 deck alone at ff stopped at 7.1 ns at 2 ps. Driven alone by two 1 GHz sines at 8 ps, d2s ran without its output drivers, without the nmos halves of its feedback switches or with 50 kΩ feedback resistors. The dummy inverter that loaded b2 like a2 drove only its wire load, a 0.05 ps node where the models returned NaN, and its two devices are now dummy gates with their drains on the rails. d2s then runs alone at 8 ps, and the d2s bench gives 49.94, 49.81 and 49.95% duty at tt, ss and ff and 61.4 µW at tt (was 64 µW), with every vco row still met at tt and ff.
- **div2 and div58 limit the step of the divider decks.** With the new d2s the tt divider deck runs at 4 ps and stops at 6 and 8 ps, still at 8 ps without div58, and at 8 ps only without div2 and div58, while 1 fF on any one of div2's nodes did not cure it. Alone at its real clock, div58 runs at 3 ps at ff, 4 ps at tt and 5 ps at ss, with the failing points on its next-state gates and stack nodes of 0.15 fF of wire, where 1 fF on every node lets it run at 5 ps but 1 fF on either half of its nodes only moves the stop, and chgtol 1e-17 lets it run at 5 ps at ff by shortening the step at each edge. The vco bench caps the step per corner at the largest that ran and retries a stopped run at half the step. The NaN in div2 and div58 is open.
- **The vco decks' operating point at ff fails with div58 in reset.** With div58 left out, the operating point of the b0_fast deck at ff converges, and with it in, gmin, source stepping and the transient op all fail. In reset with its clock low, div58's keeper and next-state stack nodes sit between two off devices, which at −40 °C leaves almost no conductance. The vco bench solves the operating point alone with `rshunt` of 100 MΩ and starts from it with `uic`. A supply-ramp start ran the b0_fast deck at ff at 3 ps without a shunt, but left no ring edge by 7.2 ns, so the vco decks keep the fallback.

## Monitor front end

- **Coarse step of 31 ps at the top bit**, against a 7 ps average, with pmos-only bypass switches whose resistance rose at the lower string nodes. Transmission gates with binary-scaled widths fixed it.
- **Coarse line not monotonic at 125 °C.** Off slvt bypass gates leaked across the string, most at the top segment, and the 63 to 64 step fell to −0.2 ps at ss. lvt gates of 128 to 2 fins give 8.6 ps there.
- **Fine line unit resistor no larger than the bypass gates.** With a 2:1 mirror the fine line needed about 400 Ω a unit. A 1:4 mirror into the stages raised it to 3.6 kΩ.
- **Comparator offset of 3.4 ps (3σ)** against a mid-supply divider threshold, because the threshold-side input sat near threshold. Comparing d with its own complement gave 1.0 ps, then 0.95 ps with the input buffer below.
- **Clock kickback onto the line output.** Fine steps measured at the d pin ran 0.28 to 1.19 ps at ss and ff near the clock edge, because the latch's clock edge kicked back through the input pair. A two-inverter input buffer inside edge_cmp gives 0.45 to 0.66 ps over corners.
- **Bench stop check** compared the end time against an unrounded stop time and failed a good run. The stop time is rounded before it is written.
- **DAC sweep by DC analysis cost 500 Newton iterations a point.** A DC sweep of the DAC code through behavioural bit sources ran dynamic gmin stepping at every point and took 36 s for the 128 codes of the coarse line alone. The sweep is now a transient that steps the code at a fixed dwell, and the delay curve is interpolated against the DAC current measured there.
- **The fine line's vbn drifted at the end of a code's dwell.** After a carry, vbn settles with a 3 ns time constant from a kick of up to 8 mV, so a 20 ns dwell left 78 µV of drift at code 120 and the settling check failed. A 26 ns dwell with gear integration (trap rang by about 10 µV at 1 ns steps) fixed it first. The front-end bench now samples the drop three times, 4 ns apart, at the end of each 22 ns dwell, extrapolates its final value from the exponential decay and fails a correction over 50 µV, and the largest correction was 5 µV (fine line at ss).
- **The first noise deck ran at the wrong bias point.** It found dp and db balanced with the clock low and then ran the noise analysis with the clock high, where the input pair's gate leakage moved them 10 mV apart. op and on stayed within 2 mV, so the deck now checks op against on (20 mV) rather than dp against db.
- **Reading the sense amplifier's outputs gave no decision near the flip.** Read 90 ps after the clock with d rising during evaluation, op and on parted to 0.65 and 0.35 V and then drifted back together for over 60 ps. Each trial now runs past the clock's fall and reads the set-reset latch, which holds the decision the flip-flops pass on.
- **Trials without a clock cycle before them gave a different offset.** Trials started from the operating point, with the first clock edge the decisive one, gave 1.057 ps (3σ) at tt against 0.954 ps from the committed four-cycle bench on the same seeds, and 0.949 ps with one clock cycle of d low before each trial. At 4 GHz the sense amplifier does not finish precharging in 125 ps, so the last decision before d's edge bears on the flip, and every trial now has that cycle. To save it, we tried an operating point with the clock high and d low, but the resolved sense amplifier converged poorly (218 CPU s at tt against 103 s) and seed 2 flipped at +0.87 ps against −0.16 ps, so we kept the real cycle.
- **With clk_out as data the comparator's decision followed the previous one.** With clk_out as d the sense amplifier hangs near the flip, with op and on at about 0.64 and 0.29 V until clk_out falls 125 ps later. During that hang the set-reset latch's gates loaded op and on unequally, so the nominal flip moved by about 0.3 ps and seed 6's by about 1 ps with the previous decision (tt, hang trials). A cross-coupled nmos pair from op and on to the tail, tried first, ended the hang within a few ps but let the latch decide every trial, with q following the previous decision at every offset from −0.1 to 2.4 ps, so it was not kept. op and on now drive two 1-fin inverters, both low during precharge, and the latch is two NOR gates on their outputs, after which the previous decision moved neither flip by more than the 0.2 ps step of the sweep. The hang itself stays open and ends in the decision it started towards.
- **The trials' latch did not take its `.nodeset`.** The operating point left s and sb at their metastable point (0.29 and 0.30 V for seed 6) or in the other state. The trials now set them with `.ic`.
- **One deck for all comparators was three times slower.** One deck of 22 comparators took 38 to 57 s of wall time a bisection round at tt, and 57.2 CPU s against 19.5 s for 22 decks of one comparator doing the same trials, because a joint deck steps every comparator at the pace of the slowest to resolve, and front_end took 341 CPU s at tt against its 240 s budget. With one deck a comparator, front_end took 187.5 CPU s at tt.
- **A seed outside the narrow bracket stopped the front end at ss.** At ss seed 3 flipped 3.2 ps before the nominal, outside the ±2 ps narrow bracket, and the front end stopped with "decisions do not change over the offsets". That also made the model bench exit at ss after its loop rows, so sign-off judged none of its rows there. A seed whose decisions do not change is now searched again over 8 ps on its side.
- **Five narrow bisection rounds passed the CPU budget at ss.** With five rounds front_end took 280.7 CPU s at ss in the monitor_fe bench against about 240 s. Four rounds (0.25 ps a flip) took 237.2 CPU s and moved the 3σ figures by 0.003 to 0.11 ps.
- **Comparator offset of 3.2 ps at tt and 5.0 ps at ss (3σ) with clk_out as data.** With d driven from two inverters at 0.111 V/ps the monitor_fe bench had given 0.953, 1.518 and 0.651 ps at tt, ss and ff. With the comparator as wired it gave 3.225, 4.996 and 2.117 ps at clock code 127 and 2.360, 4.174 and 1.600 ps at code 0, and five bisection rounds gave 3.159, 4.972 and 2.114 ps at code 127, because clk_out reaches only 0.0185 V/ps at tt and 0.0100 V/ps at ss and turns the comparator's voltage offset into more time. The model bench at tt read 3.10 ps. This is above the 3 ps a side that the architecture's fine-range budget holds for offsets at tt and ss, and it stays open until the model's 8 ps rows at each corner, a steeper clk_out or a larger input pair settle it. The trials' clock is also 13 to 24% steeper than the line's own output, which understates the offset by about 0.15 ps at tt, and each seed's offset differs between the two clock codes by up to 0.65 ps at tt and 1.0 ps at ss, which one median calibration does not remove.

## Loop model

- **OpenVAF drops the initial condition of `idt` after the operating point.** The phase jumped to zero at the first step, so the first fb edge came about 100 ps early. The start phase is now added outside the integral.
- **ngspice's `echo` prints five digits.** The check that a run reached its stop time failed on complete runs. The deck now prints the shortfall in ps.
- **Reference PWL times printed with seven digits** rounded the edges by about 1 ps at 1 µs. Times are now printed with 13 digits.
- **`rusage` prints nothing in batch mode.** CPU time is taken from the ngspice child's resource usage instead.
- **The model bench and the model package shared a name.** A bench script that puts the benches first on the import path and then imports `model` loaded the bench itself and failed with a circular import. `model` is now a regular package, and every caller imports it before anything from the benches.
- **32 pump instances in one operating point failed at ff.** The first pump measurement of the model bench solved them all at once, and at ff (−40 °C) gmin and source stepping failed and ngspice fell back to a transient operating point that ran for minutes. The pump bench's measurement solves both pumps once with the sources altered point by point, so each operating point starts from its neighbour's solution, and the model bench now calls it.
- **The ff fit took vbp while it was still settling.** At ff every oscillator run starts from an operating point solved alone, and vbp still moved when the current step came at 3 ns, so the first ff fit gave Kp 10.3 GHz/V, gm_b 0.263 mS and a bias pole of 166 MHz at N = 10, against 11.3 GHz/V, 0.361 mS and 132 MHz from a run whose step came at 9 ns. The step fit now refuses a run whose vbp drifts by more than 2% of the step in the 2 ns before it, and the bench repeats such a run with the step at 9 ns, or puts the step at 9 ns from the start once the corner has needed an operating point solved alone.
- **Kp from the current step differs from the kick bench by 12%.** At tt and N = 16 the model bench's current step gives 12.2 GHz/V against 10.9 GHz/V from the kick bench's 100 ps pulse at the same point, while gm_b (0.289 against 0.284 mS) and the bias pole (88 against 82.5 MHz) agree. The ratio of the frequency change to the vbp change in the step run rises from 11.0 GHz/V in the first period after the step to 12.3 GHz/V after 8 ns, so the ring follows vbp with a slower second mode. The model uses the step's final value, and the cause is not traced yet.
- **The model bench passes its CPU budget at tt and ff.** The sign-off model runs took 736 s at tt and 861 s at ff against 600 to 720 s, of which the front end took 333 and 176 s and the pump bench's balance run about 150 s. This is still open.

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

## Whole-deck start

- **The node ngspice named was not the cause.** Every abort of the whole deck named ref_clk, once run, at times when the reference was idle. ngspice's convergence test stops at the first node in its list that holds NaN, and ref_clk is the first node of the deck that no source sets, so with `set ngdebug` the log names whichever node we place first. After a failed Newton step ngspice retries at an eighth of the step from the failed iterate, so a NaN in the models repeats at every retry and the step falls to about 1e-23 s, and one bad Newton step anywhere ends the run. We find the switching blocks at each abort from the node voltages of the last accepted points instead, and the NaN's source inside the models is still not found.
- **Whole-deck operating point failed at ff, now avoided by a supply ramp.** The whole deck now starts with the supply and every node at 0 V, the exact solution with the supply off, and ramps vdd over 2 ns with the logic in reset (run and pump_en low, div_rst and pfd_rst high, each through 1 kΩ and 2 fF of wire), so no operating point is solved. C1 keeps its preset charge through the ramp, since its inner node and vctrl start vdd − vctrl below ground and reach vctrl with the supply. At ff the start check passes the ramp, the wake and the ring start and runs the release and four closed-loop reference cycles at 1.5 ps (chgtol 1e-14) and at 2 ps (chgtol 1e-17). The plain block decks of refbuf, pfd, lock_det, d2s, div2 and div58 still solve their operating point with `rshunt`.
- **The whole deck does not hold a 2 ps step at ff.** The 31 ns start check at ff stopped at 7.62, 7.92 and 17.79 ns at 4, 3 and 2 ps with chgtol 1e-14, at 9.76 and 9.43 ns at 4 and 3 ps with chgtol 1e-17 and at 29.8 ns at 2 ps with the loop tolerances, and it ran at 1.5 ps with chgtol 1e-14 and at 2 ps with chgtol 1e-17. The stops fall where the reference edge through the monitor lines reaches the edge comparators' input buffers as a clk_out edge clocks them, with div2 switching, although each block alone runs at 4 ps or more. Over 95 ns the 2 ps run with chgtol 1e-17 stopped at 73.7 ns while the 1.5 ps run completed, and the long ff lock run at 2 ps stopped at 20.37 ns at the first reference edge after the PFD release (351 s of CPU), where ngspice again named ref_clk. The ff runs now use 1.5 ps, the long ff lock run was restarted at 1 ps and the runner halves the step of a stopped run, but a NaN remains a chance event per Newton step, so a long run can still stop. tt runs at 2 ps (3 ps with chgtol 1e-17) and ss at 5 ps.
- **Bias settles slowly at ss after wake.** With the ring enabled at 2.5 ns, the start runs at ss showed the ring frequency still rising about 1% a ns at 16 ns (3.437, 3.518 and 3.570 GHz over 12 to 18 ns), with vbp moving 12 mV from 14 to 16 ns, while ff settled by 12 ns. A loop run that needs a settled ring at ss releases the dividers later (20 ns or more), and the product itself waits 100 ns after wake.

## Charge pump and loop capacitor

- **Pump balance of 11.4 ps (icp1) and −3.4 ps (icp2) at tt, 21.0 and −0.2 ps at ff.** The first balance runs of the pump bench at the loop's own vbn (code 12 and code 32) put about +25 aC a cycle into vctrl and −39 aC into vbp at tt, which two pulse currents fitted as a fixed +41 aC and an up pulse effectively 7 ps longer than dn. upb falls about 5 ps before up rises, so the sink's dump switch opened before its output switch closed, the legs discharged tn by 33 to 87 mV and the output then paid that charge back, while the source side makes before it breaks because its output switch takes dnb, which also leads. Two inverters now delay the sink's dump switch, and with inverters of 2 fins the tight-tolerance bench gave 1.44 and 0.84 ps at tt, 0.60 and −0.02 ps at ss, but 6.10 and 1.81 ps at ff.
- **Pump balance at ff still misses 1 ps after three sizings of the delay.** Diagnostic runs of the pump bench at default tolerance (icp1 and icp2, about 1 aC from the tight runs) gave 5.23 and 1.57 ps at ff with 1-fin inverters, 6.84 and 1.80 ps with 2 fins (tt 1.07 and 0.60, ss 0.71 and 0.09), 3.44 and 1.53 ps with 4 fins (tt 0.71 and 1.42, ss 0.17 and 0.47), and 4.16 and 1.64 ps with 4 then 2 fins (tt 1.04 and 1.34). A dump buffer with longer devices doubled the ff residue to 13.98 ps, and halving its capacitor left it at 7.20 ps, so we kept 4 fins. At the model's codes (icp1 8, icp2 41) the tight-tolerance bench gives 0.17 and 1.26 ps at tt, 0.87 and 0.44 ps at ss and 6.31 and 1.93 ps at ff. icp1 at ff, with a fixed charge of about +8 aC a cycle, and icp2 at tt and ff still miss the 1 ps aim, and their cause is not traced.
- **Dummy switches at the pump output did nothing.** Half-size dummies on the output (nmos on upb, pmos on dn) moved the balance by under 0.1 ps in the pump bench, so the charge was not the output switches' channel charge. They were left out.
- **The hold block leaked into vctrl in run mode.** With en high and preset low the follower was biased off, but its output devices sat on vctrl with their sources at the rails, and the preset tap floated to wherever the leakage of its switches put it (0.61 V at ss, 0.13 V at ff). DC runs of the block at vctrl = vdd − 0.33 V gave 2.09 nA at tt and, at ss, 51.6 nA into the buffer against 43.8 nA out of the preset switch, while the pump bench's balance runs saw 1.98 nA at tt and 30.7 nA at ss, that is −3.2 and −38.3 ps of C1 balance at icp1 code 12 (the model bench at ss read −55.4 ps at its codes). The follower now runs in both modes onto its own node, a gate of high-threshold devices (4 fins) joins that node to vctrl only in standby, and a 2-fin guard ties the tap to it while preset is low, which brings the run-mode draw to 0.047, 0.054 and 0.068 nA at tt, ss and ff in the DC runs and the pump bench's C1 balance at ss (icp1 code 8) to 0.87 ps with −0.004 nA from the hold and bias inputs. The follower now draws about 3 µA in run mode, and at ff the 0.1 nA aim is still missed above about vdd − 0.29 V of vctrl (0.138 nA at vdd − 0.25 V), mostly from gate tunnelling of the preset switch.
- **A smaller preset switch missed the settling.** With 24 nmos and 72 pmos fins instead of 48 and 48, the run-mode draw of the hold block fell to 0.033, 0.044 and 0.041 nA at tt, ss and ff, but the hold bench at tt settled the preset within 2 mV in 52.3 ns against 49.0 ns. The 48 and 48 fins stay.
- **Pump balance under mismatch is tens of ps.** With delvtrand of 15 mV sigma on every device of both pumps and the PFD, the pump bench at tt gave 20.9 ps (icp1) and 48.6 ps (icp2) for seed 1 and −54.0 and −20.9 ps for seed 2 at codes 12 and 32, and a DC run of seed 1's pumps gave up 1.45 µA against dn 10.38 µA for icp2 at code 32. The legs run near weak inversion at the loop's vbn (0.27 V), where 15 mV moves a device's current by about 40%, a code uses one or two leg devices on each side, and the 45 to 50 ps overlap of the PFD pulses turns the up and dn difference into tens of ps. Over ten seeds at the model's codes the 3σ is 160.9 ps (icp1, into C1) and 88.3 ps (icp2). This is open and needs legs with more overdrive, a shorter overlap or a trim of up against dn.
- **Pump bench stalled with abstol at 1e-15.** With reltol 1e-4, vntol 1e-9, chgtol 1e-19 and abstol 1e-15 a 2.5 ns run did not finish in 150 s, while without abstol it took 28 s. abstol stays at its default, and the tenfold tighter rerun moves the charge by under 0.1 aC.
- **Pump bench operating point failed at tight tolerances.** Gmin and source stepping both failed, and then the transient operating point stopped at the 100 Ω and 1 fF node in front of refbuf. The operating point is now solved alone at default tolerances with the PFD in reset and vctrl held, and the transient starts from it with `uic`. The first pulse is not measured, since the devices' internal nodes start from zero.
- **The pump bench at tt passed its 30 minutes.** With the lock search (about 45 s), the 64-code DC table (about 45 s), the balance run, the tolerance check and ten seeds of about 150 s each, the sign-off pump run at tt stopped after six seeds, and the tt figures came from the same script run outside sign-off with the sign-off header (1624 CPU s). Runs at ss and ff without seeds took 160 to 340 CPU s, over the 5 minutes planned at ff. The bench needs a 60-minute limit or cheaper seeds, and this is open.

## Control logic

- **Comparator hits could not be read by the monitor engine.** As the core first wired it, each edge_cmp took the delayed reference as d and clk_out as its clock, and the engine sampled the raw q once a reference cycle on ref_clk, where q showed the delayed reference about two output periods before the reference edge and so saw one fixed output edge. The logic bench case hits_core_wiring then failed with monitor_fail after the coarse search, and the same wiring in the monitor model gave hits of 0 at every coarse code at N = 10 and 16 with the output in phase, so the calibration could not find a second edge. The core now clocks each edge_cmp by its delayed reference with clk_out as data, the logic inverts q into a hit, and the logic bench models that wiring, so the sign-off logic run passes all 24 cases with no failure. The front end was characterised again in this arrangement (see the comparator offset under Monitor front end).
- **The hit polarity was not observable in the logic bench.** Its comparator model made the output's falling edge exactly half a period after the jittered rising edge, so logic that counted falling edges read the same dead zone, and the logic without the hit inversion still passed hits_core_wiring. The falling edge now carries its own 6 ps of jitter from a separate random stream, and each trim case checks the estimate against the rising edge's jitter within 25%. The logic without the inversion then failed all four trim cases (hits_core_wiring estimate 6.93 against 3.60 ps, trim_up 6.42 against 2.00 ps).
- **trim_limit stopped early on measurement noise.** With the falling-edge noise drawn from the shared random stream, trim_limit stopped at code 37 instead of the limit for seed 7, while seeds 1 to 4 reached it. The trim compares single measurements, one measurement scatters by 3 to 4% where the curve falls by about 5% a code, and a noisy low reading ends the trim early. The falling-edge noise now has its own stream, which leaves every case's rising-edge sequence as before, but the trim rule's sensitivity to measurement noise on a shallow curve stays open (at N = 1024 trim_limit stopped at code 40 against the limit 27, see the next entry).
- **The MON_N write of the trim and monitor cases was lost.** The cases write MON_N = 1 right after rst_n rises, on the second reference edge, while the reset synchroniser still holds the registers in reset, so every monitor case ran at the default N = 4096. A copy of the logic bench with three cycles before the write ran at N = 1024, where trim_down, trim_up, hits_core_wiring, fine_dac_end and cal_no_edge passed and trim_limit stopped at code 40 against 27. The register write rules now say that a write on either of the first two edges after rst_n rises is lost, and the cases stay at N = 4096 until the trim copes with the larger scatter, which is open.
- **fine_dac_end first used too little jitter.** At 20 ps of jitter the fine codes came close to their ends (3 and 73) without a clamp, so the monitor rightly reported no failure and the case failed. At 40 ps the dead zone (about 130 ps) is twice the fine range, a code reaches its end and monitor_fail is set as the case expects.
- **The reset pump codes fell out of step with the model's code choice.** The model's code selection moved to icp1 8, 8, 9 and 8 with icp2 41 in 27 to 63, and later to icp1 8 at every ratio, and the test comparing the RTL package with the model's codes failed both times. The package follows the model's codes now, the logic bench's loop gains are normalised to the reset codes, and the trim and bad-write cases take their codes from the package.
- **Icarus rejected an enum comparison inside a port connection.** It reported "This assignment requires an explicit cast" on unrelated assignments of the same enum values. The expression is now a named signal assigned outside the instance.
- **The first reset test read 26 output bits as x.** It held rst_ni low from time zero, so no falling edge reached the asynchronous resets. A real reset falls from an unknown power-up state, so the test now starts with rst_ni high and drops it at 0.5 ns, and the reset values then hold at every sample.
- **The logic bench's loop model stalled with "Inactive region did not converge".** An event time less than the 1 fs precision ahead rounded to a zero delay, and the loop waited again. Events now keep their exact times and the delay is only the wait.
- **The d_cosim shim reads output bits through a 32-bit shift.** An output vector wider than 32 bits would read bits 32 and up wrongly. Every cosim output vector is now at most 32 bits, and the monitor's codes go out in vectors of their own.

## Cold start in the model deck

- **Behavioural sources made the cold-start deck slow.** B-sources over many code bits cost about 40% of each step, and a B-source with atanh, sin and cos for the comparator data raised the step cost fourfold and the Newton iterations from 3.3 to 5.3 a step. The code bits are now linear sums (G-sources into 1 Ω), and the comparator data comes from a small compiled Verilog-A model whose output is scaled to nanovolts, so that it never holds back convergence.
- **d_cosim stalled the run near 15.26 µs.** d_cosim cuts the time step to place each logic output when the step runs past the output delay, and with a 10 ps delay and 20 ps steps the run crept by about 1e-20 s with "XSPICE time is behind vtime". The output delay is now 2.5 maximum steps (50 ps), so outputs are placed without a cut. XSPICE also raises every digital delay under 1 ps to 1 ps, so the comparator data now leads its clock by 1 and 2 ps.
- **Two reference pulses in series stalled the run at 2^-16 s.** Each 50% crossing fell on a breakpoint, and the end of one pulse's edge and the start of the other's are the same time computed two ways, which differed by a bit once the time's last bit passed about 3e-21 s (15.26 µs). ngspice then crept in 1e-20 s steps and never left 15.26 µs. The reference is now one pulse source with 25 ps edges.
- **The long cold start set no estimate.** The 740 µs run (46 CPU minutes, over the 30 aimed for) locked at 5.36 µs and never set the estimate, although the engine's window count in the logic bench puts the first estimate near 660 µs after lock at N = 1024. Its dump held neither the coarse code nor STATUS, so a running and a failed calibration cannot be told apart. The deck now reads STATUS after the MON_N write and dumps the coarse code, and a 60 µs run shows the coarse search running on the deck's decisions (codes 64, 65, 63 and on to 72, one window every 4.31 µs) with no monitor_fail. Whether the calibration completes is open.
- **The cold-start deck kept every node.** At every 2 ps step over 8 µs it held 2.1 GB of memory and wrote a 283 MB data file. It now saves vctrl and vbp only, with a 1 ns output step through `linearize`.
- **The d_cosim outputs came in the wrong order.** d_cosim numbers its outputs in the order of the generated outputs header (state, estimate, out, line), not in the wrapper's port order, so the first cold-start run read the band and enables from the wrong bits. The deck writers read the order from that header and refuse a header they do not know.
- **The second cold start at tt ran three times slower.** A rerun of the 8 µs model cold start with the committed fit and the RTL of that time was stopped after 28 CPU minutes without reaching 8 µs, against 541.6 CPU s for the first run. Its cause is not traced, and the cold-start plot is the first run's.

## Monitor engine and model

- **Step calibration from one step at each edge was off by up to 40%.** The first engine measured one coarse step at each of the two output edges and took their mean for every step between them. With a binary DNL of 15% at every carry of the coarse DAC, a stress case in the monitor model rather than a measured curve, the estimates were off by 28 to 42%. Only steps near an edge can be measured, because the edge must fall inside the 67 ps fine range, so the engine now measures three consecutive steps at each edge (eight median runs), which brought the same case to 13 to 22%. This departs from the fix of design review S5, and measured curves with such steps may still show the error.
- **Re-centring toggled between two coarse codes.** With a half-step threshold, uneven steps put the median just outside half a mean step on both sides, so the engine moved the coarse code back and forth and failed after two moves in 2 of 32 cases of that stress case. The threshold is now three quarters of a mean coarse step, which leaves 24 ps of the fine range needed at 8 ps.
- **Icarus refused the first monitor RTL.** Named assignment patterns for structs and a conditional operator between enum values do not compile in Icarus 13, which the reset test uses. The line registers now start through a function, and the state choice is an if statement.
- **Setup slack of −287 ps at the slow corner.** A trial synthesis on the ASAP7 RVT SS libraries at 4 ns found the nearest-to-mid choice among the eight calibration codes (seven chained 17-bit compares) feeding the coarse code in one cycle, next to the period multiply. The choice is now updated as each calibration run ends and the multiply has its own state, which gives +929 ps.

## Benches and tools

- **Solver messages on stderr garbled the points in the ngspice log.** A message such as "Starting dynamic gmin stepping" split the printed lines, so the pump bench's DC points were garbled and the model bench's tt sign-off run lost the line "point 22" and failed. Each point is now written to a file of its own by redirection.
- **A device current without a `save` line read one value.** Without a `save` line ngspice writes the last value of a device current such as C1's at every time point, so the pump bench read a single value of C1's current. The deck now saves every probe before `tran`.
- **Vectors made after an operating point land in its plot.** An `op` after the transient in the hold bench put the bench's failure count out of reach ("&fails: no such variable"). The run-mode operating point now runs first and passes its result on in a shell variable.
- **ngspice in a subfolder found no `.spiceinit`.** Outside sign-off, ngspice runs started in a subfolder of the run folder did not load the BSIM-CMG model, and the front-end run failed with "Unknown model type bsimcmg_va". The sign-off runs were not affected, and the development environment now sets HOME to the run folder.
- **The sign-off run was over 200 CPU minutes.** Three attempts cut the cost. The vco bench went from about 44, 30 and 79 to 18.0, 15.6 and 31.5 million device-steps (tt, ss, ff). The comparator window came from `.noise` instead of transient seeds, under 240 CPU s a corner for the front end. The loop bench's fit now leaves out the pump balance run, which its model step does not use (about 130 s a corner). Its whole deck runs at 4 ps at ss, where 2 ps had been used, and at 1.5 ps at ff from the start, where a failed 2 ps attempt had come first. The finer fb pacing of the settling run and the longer ten-cycle run took back part of that. The sign-off loop runs cost 3428, 2993 and 3624 CPU s on a loaded machine, which put the sum near 228 CPU minutes. The CI run of the same files, with fewer simulations beside it, took 2854, 2347 and 2957 s for the loop bench and 191.5 CPU minutes in all, under 200 with a small margin.

## Noise, ripple, crossings and wire loads

- **A comparator trial hung at ss with the wire loads doubled.** The model bench stopped with "pair unresolved at the end of the trial: difference 0.043 V": one bisection trial of the comparator offsets sat so close to the flip that the sense amplifier was still balanced 200 ps after its clock. Such a trial lies within the metastable window of the flip, so the front end now takes a hung trial as the flip and closes that comparator's bracket there, and a pair that hangs anywhere else still fails.
- **The ring's kicks delivered up to 14% too much charge.** ngspice sets no breakpoints for a source changed by `alter` during a run, so a sharp current pulse was sampled unevenly. The kicks are now smooth 8 ps pulses, whose charge holds wherever the steps fall.
- **The kick schedule wrapped through the period at ff.** The ring runs up to 0.8% off its fitted frequency, so kicks placed from the fitted period drifted twice through the cycle. The run now pauses before each kick and places it from the edges seen so far. An early ff kick at 4 ns also read 50% high, because the ring had not settled; the first kick now waits until it has (7.1 ns at ff).
- **The ISF run stopped with a NaN at 4 ps.** At tt the longer kick run stopped at 22.5 ns with a NaN at the bias generator, so it runs at 2 ps at every corner.
- **The per-node flicker sum was unstable.** Summing each output's flicker density against the ISF nearly cancels over the cycle, and two tt runs whose kick phases differed by a few degrees gave 4.9e5 and 1.2e5 rad² Hz². Each device's flicker is now one source reaching both outputs, which moved by 1.6% between the same runs.
- **The ripple bench failed its own ripple-off check.** The ripple-off run moved 1.138 ps at tt and 4.554 ps at ss. The ring's simulated frequency depends on the maximum step, and the settles ran at 2 and 4 ps while the restarts ran at 1.25 ps, so each restart began about 0.02% off frequency. The settle now runs at the restarts' step, and the ripple-off run's first edges are checked against the settle's own continuation. The rerun at tt (`make ripple CORNER=tt` on commit a9a61aa's files) then gave 0.167 ps without ripple, a restart jump of 0.002 ps and 2.752 ps with ripple, against 10 ps, for 5601 CPU s. ss and ff have not run with it, so ripple_jitter stands in `signoff/pending` after these two attempts.
- **A `uic` restart moved the ring's edges by 0.9 ps.** The kit's devices have internal nodes that `.ic` cannot name, and under `uic` they start at 0 V. The restarts use `.ic` without `uic`, which followed the original run within 0.01 ps on an inverter ring of the kit. A snapshot restart (`snsave`, `snload`) moved vctrl by 0.18 mV at its first point and was dropped.
- **The ripple bench printed elapsed time as CPU.** The restarts' "CPU" was ngspice's transient analysis time, which is elapsed time. They are now printed as elapsed, and the pair's CPU is printed as `cpu_restarts_s`.
- **The logic bench's monitor cases never ran at the count they wrote.** They wrote MON_N on the two edges after reset, which the reset synchroniser drops, so they always ran at 4096. The dead write is gone; at 1024 the `trim_limit` case would stop early, because near 10 ps the estimate scatters as much as the case's 0.4 ps a code.
- **The trim stopped early on the noise budget.** The budget changes by about 1.1% a code near the nominal code, while the monitor's estimate scatters by 1.3 to 1.5% a measurement, so the one-code trim read a rise and stopped. At ss it ended at the nominal code (5.98 ps against 4.91 ps at ICP2_MAX), a count of 16384 took it only to codes 42 to 52, and letting three codes in a row read no lower took it to 46 to 59. The trim now steps from the last code measured and stops after eight such codes, which on the ss tables ended at 62 and 63 over three seeds.
- **The control-path noise is over its budget.** The replica amplifier's white noise, about 8 nV/√Hz referred to vctrl, times Kv gives 5.1 ps at ss against the control path's 2.0 ps. Design review V5's lower Kv is not made.
- **The ring stops at ss and −40 °C.** In band 0 at vdd − vctrl = 0.45 V the kick bench's ring made three edges and settled with both outputs at 0.318 V. A clamp of the control span near 0.42 V or a wider input pair is proposed, not made.
- **vco_low misses at ff, 125 °C and 0.665 V.** Band 7's slow end runs at 2.754 GHz, because the loads and tail run near threshold there and their current rises steeply with temperature. A lower slow end of the span or larger band capacitors are proposed, not made.
- **signoff cannot set rscale or cscale for a deck bench.** It reads only the deck's own text, so the passive crossings of the deck benches run the deck that signoff wrote at ss or ff with those two lines changed.

## Second core

- **Junction areas alone broke the lock rows.** With ASEJ, ADEJ, PSEJ and PDEJ on every device (fin pitch by the diffusion between gates, the device model's default junction parameters), the first pumps' switch nodes carry more charge, and their balance at zero phase error moved from −3.2, +0.9 and +6.3 ps to about −12 ps at tt (pump bench deck) and −11.8 ps at ff (model bench fit). The settling run then ended at 15.2 ps at tt and 15.4 ps at ff against 10, and the model's relock at ff stayed 11.8 ps off (loop and model benches at each corner on commit 28e6d8a's files, outside sign-off). The junction areas were taken back out (commit d40fee3) and land with the second core's pumps, whose balance with junctions is 1.3, 2.8 and 0.7 ps for icp1 at tt, ss and ff at three units (model bench fits on the joined branch). `tests/test_junctions.py` keeps the product check as a listed miss until then.
- **The stacked pumps with the first ring lost relock at ss.** The pumps in strong inversion (stacks of four 400 nm gates at one density) with junction areas and the first ring gave icp1 a balance of 9.6 ps at ss, so the model's relock never stayed within 10 ps (model bench at ss on the joined pumps and junction branch). With the first ring's Kv, icp1 runs at 1.5 to 2 µA, and each aC of switching charge costs about 0.7 ps; the second core's lower Kv raises icp1 threefold and divides that by three.
- **The ring with a resistor load did not oscillate.** With a 32-fin pair the resistor beside each symmetric load took the cell's gain under what a four-stage ring needs. The pair went to 128 fins, and then the whole cell was scaled to two thirds with an 88-fin pair.
- **The resistor-loaded ring drew 2.8 mW at tt.** With 620 ohm and 24-fin loads the ring and bias were over the 3.0 mW budget with the bias added. The whole cell was scaled to two thirds (900 ohm, 16-fin loads, smaller capacitors): 1.979 mW at tt.
- **The replica's noise was 9.6 nV/√Hz at tt and 14 at ss.** A quarter-size replica's tail set it. The replica is now a full-size cell side and the amplifier a 128-fin pair at about 0.6 mA: 4.6 and 6.4 nV/√Hz at 0.35 V.
- **The amplifier's mirror at 160 nm left a 20 mV systematic offset**, its diode at 0.42 V against vbn at 0.29 V. It is now 64 fins at 80 nm.
- **The replica loop overshot 54% at ff** with 50 fF on vbn for a 10 mV step on vctrl. 0.5 pF on vbn gives 6%.
- **The first clamp held vdd − vctrl only at 0.64 V**, because its one-stage comparator lifted the clamp device's gate only a threshold above vctrl. A second stage lifts the gate to vdd, and the clamp now holds at 480 to 545 mV.
- **Band 7's slow end was 2.552 GHz at ff, 125 °C and 0.665 V.** The fixed and band capacitors went from 39 and 14.5 fF to 42 and 16 fF: 2.349 GHz.
- **Kv is 13.5 GHz/V at ff with R and C at +20%.** The fixed load's ±20% does not follow the load devices (design review X5). A fixed load that follows them is the next change (`kv_crossing` in `signoff/pending`).
- **Stacked pump legs with the code switch at the source floated.** Off stacks left their inner nodes without a path, which gave singular-matrix warnings and gmin stepping at every operating point. The switches moved to the drain (commit e003beb); each operating point still needs gmin stepping, and with the pump in standby at ff and −40 °C it does not converge at all (`second_core` in `signoff/pending`).
- **A `uic` start of the pump bench read a balance of −733 ps.** BSIM-CMG's internal nodes started at 0 V and kicked pd by 0.19 V, and the stacks' gate load settles in about 15 ns. The pump bench kept with the stacked pumps (commit e003beb) solves the transient's own operating point from held values.
- **The dump buffer's offset set the stacked pumps' spread.** Mismatch on the dump buffer alone gave 160 of icp1's 189 ps at 3σ (attempt 2). A split pair and a 32-unit mirror brought the spread to 84 ps (icp1) and 30 ps (icp2), and the systematic offset at ss from +11.8 to +2.4 mV. Three attempts are recorded in `doc/pumps.md`; a cascode between the legs and the steering nodes, or the second core's threefold icp1, is the next step.
- **Removing the PFD's delay pair took up only from 65 to 57 ps.** The loop through the latches' reset inputs sets most of the width; slvt flip-flops took it to 48 ps, not the plan's 25 ps.
- **The pfd deck counted a cleared up of −86 nV at ff as a failed measure**, against a "< 0" sentinel. The deck kept with the stacked pumps (commit e003beb) tests against −0.5 V.
- **A shortened settling run ended 38.4 ps off at ff.** Taken from the fitted loop's settling time (60% of 10/wn), the ff run was still pulling in from its start, which misses lock by 0.98 mV of vctrl, and while fb led by more than about 45 ps its edges fell outside the pacing windows. The settling run is back at 10/wn.
- **The stacked pump in standby had no operating point at ff.** With en low every stack is off, and the stacks' inner nodes, the legs' drains, the replica group and the dump buffer's nodes sit only between off devices; from an all-zero first guess at −40 °C ngspice found no solution. Standby ties (1-fin sram devices that conduct only while en is low, commit 6062774) hold those nodes at a rail and leave the run-mode currents unchanged within 0.01%, and the pump alone then converges at every corner. Its standby leakage into out at ss rose from −35 to +47 pA at 0.35 V, because the dump node now rests 30 to 40 mV above out. The model bench's hold droop run at ff (hold, pump and the second core's bias generator in standby) still did not converge.
- **The hold droop run at ff had no operating point.** Pump and bias generator in standby each converge alone at ff and −40 °C, but together every stepping mode failed, with a singular matrix at a stack device's internal drain node. The run's operating point is now solved alone with a 1 GΩ shunt on every node and handed to the run as .ic on every node; the run itself has no shunt, and the droop is read after 0.3 µs (`benches/model.py`, `hold_droop`). With it the ff droop is 0.19 mV over 20 µs (model bench at ff on the second core).
- **The divider's noise deck had no operating point at ff.** Its first sweep point failed with 10 GΩ shunts. The edge decks now use 1 GΩ, which moves the d2s density at ff by under 0.01%.
- **The ISF kick run ran past its end at ss.** The second core's bias generator, with 0.5 pF on vbn, takes longer to settle from its operating point, so the kick plan's settling wait took the last kick past the run's end, which allowed only the first 4 ns for it. The run's end now allows the whole 12 ns settling limit.
- **The settling run's ring load was the first core's.** Its deck carried the ring's gates on vbn and vbp as two fixed devices, 512 and 384 fins, written for the first ring; the second ring has 128 fins on vbp. The deck now takes both from the ring's netlist (`core_deck.ring_gate_loads`, with tests).
- **The logic bench wrote pump codes outside the new window.** Its wake case wrote ICP2 = 30 and its bad-write case ICP2_MAX = 50, which the second core's window of 47 to 63 clamps or refuses. Both now take codes from the reset window (`KeptIcp2`, `LowMax` in `tb/logic/westrim_tb.sv`).
- **Two model tests assumed icp1 at code 8.** Their leak currents were sized for 1.5 µA of icp1; they now scale with the product's code.
- **The loop bench stopped in the first whole run on the second core.** Its ring gate loads looked for the ring in the bench's netlist, which signoff writes from the listed cells only, while the decks take `spice/ring.sp` by include. The loader now reads the ring from `spice/ring.sp` and its cells from the netlist, as the decks do (commit 93ebe0f).
- **The model bench stopped at its trim in the same run.** The trim study's table reader asked for every code from 27, the first core's ICP2_MIN, while the budget now writes codes 47 to 63. It now reads from the reset ICP2_MIN (commit 32e7e38).
- **Three fixes were lost between the second core's branches.** The pfd deck's −0.5 V sentinel and the pump input-load tests (branch pumps) and the amplifier headroom figures of `benches/bias_noise.py` (branch ring) were not in the joined branch, which had taken an earlier state of each; the pfd crossing at ff failed on the old sentinel again. They were taken back from their commits (e003beb, 562fadf).
- **The pumps' spread under mismatch is still three times the plan's.** Attempts recorded: the first pumps 161 ps (icp1) at 3σ; stacked pumps 189, 70 and 84 ps on the first ring (attempts 1 to 3, `doc/pumps.md`); the second core at three and six units 47.6 ps (attempt 4, mismatch bench in the run of commit 93ebe0f), against 15. The pumps' switch and steering-node charge grew with their size, so the sixfold icp1 bought less than a factor of two. A cascode between the legs and the steering nodes is the next attempt (`pump_balance_spread` in `signoff/pending`).
- **The pumps' balance at zero mismatch misses 1 ps.** First pumps −3.2 to 6.3 ps (about −12 with junctions); stacked pumps on the first ring 4.0, 9.6 and 14.7 ps; second core at the first codes 1.31, 2.81 and 0.73 ps; at the final codes 1.75, 1.69 and 0.52 ps (tt, ss, ff; model bench on commit b79b39c). icp2 at tt and icp1 at ss miss (`pump_balance` in `signoff/pending`).
- **The model and loop benches' wall-clock limits fitted the first core only.** The second core's loop bench takes 69 to 73 CPU minutes a corner and the model bench up to 34, which under the whole run's eleven benches on eight cores would pass 90 and 40 minutes of wall clock. The limits are now 150 and 60 minutes; the CPU itself stands in `cpu_budget`.

## Cost of the sign-off run on the second core

- **The vco bench ran eight divider runs a corner twice, unseen.** Its guess for the next band's period was 0.93 of the band before, while bands 1 to 4 run at 0.80 to 0.86 of it, so those runs came out too short, ran again under the same name and left no log of the first (124 to 211 CPU s a corner). The guess now extrapolates the period step of the bands before, and a repeated run keeps its own name.
- **The vco bench's decks without div58 ran at a finer step than they need.** The caps of 4 ps (tt, ss) and 2 ps (ff) came from the first core. Every deck of the CI run without div58 ran to its end at 6 ps (tt, ss) and 4 ps (ff), and those are the caps now; Kv keeps the step it was signed off at, since at the coarser step it reads 0.2 to 0.3% low.
- **The model bench's current points failed at ff with source stepping alone.** The first operating point failed after 118 s, and the fallback to gmin stepping never ran, because the runner already raises on ngspice's failed-op line and the test had faked only the log text. Points now keep gmin stepping once an operating point has failed in the bench process, and the fallback catches the raised error; both cases have tests.
- **Twelve ISF kicks read the ring's white noise 4 to 6% low**, because linear interpolation clips the sensitivity's peak. The bench keeps 24 kicks, five periods apart with two periods of recovery.
- **The first settling deck on the divided oscillator stopped at 0.12 ns on a timestep too small.** fb rises once before the first reference edge, outside every pacing window, where the old DAC bridge had cut the step with its breakpoints. The pacing windows now cover the reference grid from the first period.
- **The settling run's lock offset moves with the step 100 to 250 ps after each edge.** Without lock_det the mean error of the last 20 tt cycles was −1.78, −3.34 and −2.40 ps at pacing periods of 100, 50 and 25 ps, and lock_det's own switching had held the steps short there. The fast pacing period is now 50 ps, which keeps the cycle-to-cycle spread at 0.03 ps and the decks with and without lock_det within 0.25 ps of each other. Between 50 and 25 ps of pacing the tt final error still moves by 0.9 ps, so `make loop-tolerance` (0.5 ps) is expected to fail on this deck, as it would have on the old deck between 100 and 50 ps (`loop_tolerance` in `signoff/pending`). Trap's ringing in C1's current after each edge at 100 ps of pacing points to a study with xmu or gear as the next step.
- **The pump deck stopped at 8.4 ns at ss with R and C −20%,** on a timestep too small at the fb source's edge, with trap and with gear alike. Trap at xmu 0.4 runs through there and moves the ss figures by at most 0.3%, so the deck now uses it; but with it the deck stops at 11.0 ns at ss and −40 °C, where codes and the reference switch together, on a timestep too small at the held output's source. Not mended: the cause is not found (`crossings:spec:pump_deck_end` in `signoff/pending`).
- **The ripple bench's ss settle never flattened.** With 16 locked cycles the save would have come in the middle of a pull-in, since the phase error rose 0.5 ps a cycle after the release; with the flatness test over six cycles and up to 40 cycles it still ended 15.2 ps off, rising about 0.2 ps a cycle. Before the release, with vctrl, vbp and vbn held within 5 µV, the ring itself slowed by about 1.4 ppm a ns, and the loop tracks a slowing ring with a standing error. It is seen only at ss, in band 0 with every band switch off, so the floating band-capacitor nodes, which start at 0 V and charge through the off switches' leakage, are the likely cause; it is not proven. Starting those nodes at their leakage level, or waiting for a steady free-run frequency before the release, is the next step.

## Ripple and crossings in the sign-off run

- **Band plates floated.** An off band switch left its capacitor's bottom plate on the switch's junction alone, so after every start, band change and wake the plate started at 0 V and was pumped up by the output's swing, and the ring drifted. Each plate now meets vdd through a resistor a hundred times its capacitor's reactance at 4 GHz, fed by a one-fin pmos gated by the band bit. The vco bench's drift over 50 ns after a 60 ns settle is 0.0005, 0.0087 and 0.0006 ppm a ns at tt, ss and ff (commit a0f1485), against 0.898 at ss with the ties taken out of a copy.
- **Long-gate plate ties loaded the ring.** One-fin pmos ties of 0.4 to 1.5 µm showed the plate their gate capacitance once they conducted, and band 0 slowed by 1.2% over 40 ns as the plates rose, at 236 ppm a ns (scratch run of the vco deck at ss). Resistors with a one-fin switch replaced them.
- **The drift run first read the hold's settling at ff.** Every ff run starts from an operating point solved alone, after which the hold's 12 pF settled through the deck's 1 kΩ over tens of ns, 0.039 ppm a ns at a 60 ns settle. The drift run now holds vctrl through 10 Ω beside it (0.0006).
- **The model bench stopped at ss on the ring-noise shape check after the plate ties.** An off band switch's flicker now reaches the output through the tie's high-pass at about 30 MHz, under 1e-5 of the output's flicker, but the check's floor was 1e-6 of it. Departures under 1e-4 of the output's flicker, which move the flicker sum by under 0.01%, now pass, and the same shape at 1e-3 still fails (commit 3077049).
- **The kick bench's band overlap at ss with R and C −20% is an estimate that reads low.** The kick bench simulates bands 0 and 7 only and places the six inner bands with the period linear in band code. The ring's first band step is shorter than the mean (band 1's slow end 5.011 GHz measured against 4.829 placed), so the estimate puts the least overlap, between bands 0 and 1, at 2.81% (commit f8b3bcc; 3.79% before the plate ties) where the vco bench measures 7.28%. Its outer bands agree with the vco bench's within 0.1%, and the same fill through the vco bench's outer bands gives 2.85%, so the estimator alone makes the difference. The row is judged by the vco bench; the estimate is not mended (`crossing_kick_ss_rc_low` in `signoff/pending`).
- **The ripple bench's first C1 trim read a biased frequency.** The ring-alone run read clk_out's frequency over seven periods, and div2 loads alternate clk_out edges differently, so the reading was about 60 ppm high and the trim took a ring 25 ppm fast to 79 ppm slow (tt run at commit f9271b6). Each reading now takes an even number of periods.
- **The whole deck's first fb edge came 4.4 ps after the ring-alone run's.** fb_clk carries the PFD's inputs in the whole deck and not in the ring-alone run, so the settle started 4.49 ps off, walked about 0.5 ps a cycle and was not flat after 8 locked cycles (settle 547 CPU s, bench 1239 CPU s, same run). The whole deck now runs to its own first fb edge and places the reference on the next one; the offset is 4.38, 5.66 and 3.69 ps at tt, ss and ff.
- **The ripple bench's ring-alone run had no operating point at ff.** At −40 °C gmin and source stepping both failed (ff run on commit 633e476). Staged runs of the ripple bench now start from an operating point solved alone with a shunt on every node, as the vco decks do at ff.
- **The ring's drift in the ripple settle is gone with the band plates' ties.** Before commit 5d109ec the tt ring-alone run slowed about 7 ppm a ns between 6 and 13 ns in band 1 with C1 held; with the ties it held within about 2 ppm over 10 ns, and the ss settle started at 0.28 ps and ended at −0.08 ps (commit 2149879). The ss settle had not flattened in 40 locked cycles before (15.2 ps, commit 0c7b9ea).
- **The mismatch bench overstated lock_det's margin and read a stale lock bias.** On ten seeds, with the window read on a 4 ps grid offset from the nominal, it gave 47.6 ps (icp1) and 24.9 ps (icp2) at 3σ, a 78 ps window and 15.4 ps of margin, at the lock control of the committed tt fit (design review Y7). It now runs 30 seeds, searches each part's window to 1 ps (checked against a 1 ps sweep on the nominal part), and finds its own lock control and edge shift per fC on the ring: 54.4 and 27.9 ps, a 74 ps window and 4.6 ps of margin (commit f6399bd), and with the pumps' start boost and standby gates 46.7 and 34.6 ps and 12.3 ps (commit 0f4547b). The new pump devices take their own random draws, so each seed changed with them.
- **The mismatch bench's staged window run stopped on a timestep too small.** ngspice sets a pulse source's next breakpoint only at that source's own last one, so an fb pulse changed by alter in a paused run had no breakpoints at its ramp corners. At a 10 ps step a corner was stepped over and the run stopped at 5.98 ns. Each fb pulse now repeats 1 ns after its reference edge, past the pause that changes it, so the new pulse's corners are time points (commit 934fd4f).
- **The periodic jitter of a 3σ part is over 10 ps on its own.** Taken at each part's lock point, it is 8.99 ps before and 11.81 ps after the pumps' start boost and standby gates (30 seeds, mismatch bench on commits f6399bd and 0f4547b), before the ripple's share (goal `dj_3sigma_tt_ps`, pending). The offset trim of design review Y4 is not built.
- **The pump deck stopped at 11.0 ns at ss and −40 °C.** The cause was the 0 V meters in series with the 12 pF outputs: once a step was rejected after the edges, no step converged. With the meters replaced by the capacitors' own current the old deck ran past 11.0 ns (scratch run to 15 ns). The deck now reads capacitor current and uses gear, and reaches 45 ns at tt, ss, ff and the four crossings (commit c130501).
- **The pumps' bias took 80 ns to start.** pd and nb charged about 207 and 87 unit fins of 400 nm gates from the unit reference. The first boost, with rep tied to vdd in standby, started in about 24 ns with ringing; holding rep at dump during the window brought it to 19 ns at tt (cp deck, commit c130501).
- **The boost's window capacitor had no operating point at ff.** A plate capacitor of the first size gave a window of 7 ns at ff, 125 °C, R and C −20%, before pd had settled, so the window took a 28-fin MOS gate capacitor with drain, source and bulk on vss. At ff and −40 °C its inner nodes left the matrix singular, and 8 of the pump bench's 128 code points, and the model bench's current points at N = 10, had no operating point (pump bench on commit c130501, model bench on commit d809209). The window now uses a 30 fF plate capacitor, whose RC gives 12 to 27 ns with R and C at −20 and +20%.
- **Gating the code switches moved icp2's balance at tt by 0.010 ps.** The sink switches' gates are now driven by an inverter instead of the code input; stronger gates took the shift from 0.026 to 0.010 ps (pump bench at tt).
- **The model bench's pump start run stopped at ff.** With trap at a 0.5 ns step the held outputs' currents alternated from point to point by 2.5%, so the run's tail never read flat and the start was refused (model bench at ff, commit d3f5031). The run now holds each output through 1 Ω and uses gear at a 20 ps step to 121 ns, as the start deck does.
- **The ten-cycle run stepped before the pumps had started.** It released the pumps at 8 ns and stepped at 43.7 ns while their bias took about 80 ns, so its agreement was taken with the pumps 10 to 15% low. It now raises pump_en at 3 ns with the PFD in reset and holds its step until pd and nb of both pumps stay within 1% of their DC drive, and fails when its first compared cycle comes first. On the old pumps the bias settled 72.0 ns after pump_en (agreement 2.69%, commit 8d7fc08), with the boost 20.0 ns (agreement 3.38%, commit 2ab1888), against 7.32% before.
- **The start and standby run made the pump deck twice as long.** Both runs in one deck cost about 480 CPU s a corner, and the start rows need it at every corner. The start and standby run is now a deck of its own (`benches/cp_start.sp`), and the pump deck runs only at the crossings.
- **The model bench's pump noise deck had no operating point at ff.** In the clean-clone CI run of commit 31f2bb4 the pump noise deck (`benches/noise_sources.py`) at ff and −40 °C failed at a code step, with singular matrices at the pumps' stack nodes, so the model bench stopped in its noise budget and every model row at ff went unmeasured (SIGNOFF FAIL). The deck now carries 1 GΩ on every node, which moves the output noise by under 0.2% (the same deck by hand at ff, at the codes that had run), and the run of commit 3710eac passes there.
- **The sign-off run is over its 200 CPU minutes.** With the ripple bench, the crossing configuration, the cp_start deck and the mismatch bench's 30 seeds inside it, the clean-clone CI run of commit 3710eac took 224.7 CPU minutes (`cpu_budget` in `signoff/pending`). The loop bench (57.0) and the model bench (47.3, with the pump start run's 200 s a corner) are over their planned 54 and 36, and the pump deck at the crossings, at a 1 ps step over 45 ns, costs about 8 CPU minutes a crossing.

## Model fit

- **A 1 mV step on vbp read the run's own drift as gain.** With the step current cut from 3 to 0.35 µA so that vbp moves by the loop's own 1 mV, the single-run fit took vbp's slow settle from the operating point into the step: at ff and N = 16 the same run at ten times tighter tolerances was refused for a drift of 15 µV before a 0.55 mV step, and the runs that passed gave a step 13% apart (`python3 benches/model.py kp-check ff`, first version). The fit now takes Kp, gm_b and the bias pole from a pair of runs with opposite steps, whose odd part holds neither the drift nor the gain's curvature; the pair at 1 mV, at 5.5 mV and at the tighter tolerances agree within 0.15% at ff.
- **lock_det's window run had no operating point at ff.** The model bench's window run, the mismatch bench's nominal search, had only run at tt; at ff the released operating point failed with a timestep too small at refin (window trial at ff with the bench code of commit cfa93a3). Where it fails, the released state is now solved with 1 GΩ on every node, as the lock_det bench does, and only guides the run's own operating point; the trial with the code of commit ff25f02 found 50 and 49 ps at ff.
- **lock_det's window at ss was read from the cycle before.** The mismatch bench reads the flags 660 ps after each reference edge, where at tt they have changed about 616 ps after it; at ss they change at 697 ps, so the model bench's ss run of commit cfa93a3 read each test's flags from the cycle before and reported 141 and 109 ps. The bench now reads them at 760 ps and fails when any flag change of the run comes within 20 ps of the read; the trial at ss with the code of commit ff25f02 found 116 and 114 ps.

## Control logic repairs

- **A SEL write at a standby edge was lost.** The wake exit read a stored resume state that a SEL write on the last wake cycle did not reach, and standby entry from band_fail stored the fail state over a SEL write on the same cycle, so the logic aligned in the old band with the new N or returned to the fail state with STATUS 0x00. Every accepted SEL write now sets a search request, cleared when a full search starts and read first in the fail state, at standby entry and at the wake exit (logic bench cases sel_standby_cycles and sel_fail_cycles, commit 12e7ecf).
- **Clearing trim enable or writing ICP2 did not stop the trim, and the trim could leave ICP2 outside its limits.** The trim ran on while the monitor was enabled and wrote its best code back unclamped. It now stops when trim enable falls or ICP2, ICP2_MIN or ICP2_MAX is written, leaves ICP2 as written, leaves trim_done clear, and its own writes pass the register clamp (cases trim_stop_enable, trim_stop_icp2, trim_stop_min and trim_stop_max).
- **A stopped reference was never noticed.** Every counter ran on ref_clk, so locked stayed high while the PFD held dn on. A watchdog clocked by fb_clk now counts fb edges since the last reference toggle seen through the synchroniser, clears locked and gates the pumps at 16 edges, and hands the return to the failure path with a preset (cases ref_stop_20us and ref_stop_search, commit 12e7ecf). A reference returning during a band search now restarts the search, whose count would otherwise take in every fb edge of the gap.
- **The logic bench's setup writes fell inside the reset synchroniser.** The write after reset_dut landed on the second edge after reset, so 17 of 25 cases ran with the monitor and trim on. reset_dut now waits out both edges, every setup write is read back, and the reset case reads STATUS and ICP2 only after the synchroniser has released them.
- **The loop switched to a free fb source left the model's PFD a cycle slipped.** The first free fb edge came 15 ps after the loop's last one, so the PFD held dn on for a whole period every cycle and lock_det flagged every cycle. The lock rule cases clear the model PFD's state once after the switch, between a free fb edge and the next reference edge.

## Monitor PWL check

- **The first PWL check missed at tt through the line runs' time steps.** Run on its own at tt on the front end of the monitor_fe bench, with the line runs at ngspice's default truncation tolerance (trtol 7), the check read 4.04 binomial standard deviations at the bottom line's code 75 (6 hits of 100 against 1.3). Every code saw more hits than the model, about 1.5 to 2 ps of margin, and the line runs put the lines 1.43 to 2.01 ps earlier than the front end's curves. The coarse line alone at code 48 read 713.08, 713.59 and 714.51 ps in decks that differed only in the fine codes, against 714.52 ps at the front end's transient point. At reltol 1e-4 it read 714.520 ps in each deck and the worst deviation fell to 1.56 (tt) and 2.49 (ss), but that operating point failed at ff. At trtol 1 it reads 714.492 ps in each deck at tt (trtol 0.3 gives the same to 0.001 ps at ff), and there the front end's own transient point at ff, 590.79 ps, lay 1.42 ps above the line run's 589.38 ps. Both the front end's line runs and the check's now set trtol 1.
- **The PWL check misses at ff.** With the front end's and the check's line runs at trtol 1 (model bench at ff on the files of commit 1963b12) the check reads 3.84 binomial standard deviations at bottom code 71 (23 hits of 100 against 11.0 at 3 ps) and 3.78 at bottom code 82 at 8 ps. The check's line runs put the lines 1.70 to 1.86 ps earlier than the front end's curves, 1.42 ps of it in the coarse line at code 48 (589.38 against 590.79 ps), which trtol 0.3 leaves unchanged. The front end's coarse deck gives 590.79 ps by gmin or by source stepping, and the check's line deck 589.38 ps, or 590.00 ps with its comparators' latches left to the solver, so at ff the coarse delay still scatters by over 1 ps with parts of the deck that do not touch it, at trtol 1 and the default reltol of 1e-3. A tighter reltol, whose operating point failed at ff, is the next step; it has not run. Taken from the margins at the pins, the ff hit counts lie within 2.0 standard deviations of the model's formula. This is the third recorded attempt, after default trtol (4.04 at tt) and reltol 1e-4 (operating point failed at ff), and the row stands in `signoff/pending`.

## Reference watchdog

- **The reference watchdog flagged a running reference.** Its toggle flop ran free on ref_clk, so fb near twice the reference period sampled it as still: at ss from the preset in band 4, fb at 7.896 ns against the toggle's 8 ns saw no change for about 38 edges, the limit of 16 flagged a lost reference about 100 ns into every search, and the search restarted from the preset without end (`make supply-step` at ss on commit accf98a). The logic bench's crossing case had not seen it, because its free fb kept the last run's edge index when the period grew and ran no edges at 7.9 and 16.3 ns. The toggle now moves only after fb's echo of its last level has come back through a second synchroniser, the limit is 32 edges (README, section Sequence), the crossing runs restart their edge grid and check their edge count, and the crossing case fails on the free toggle (41 trips, planted fault `ref_toggle_free`).

## Cold start

- **The cold-start deck refused the second core's fits.** Its band law took the N = 16 fit to be in band 0, and the second core's fits hold N = 16 in band 1 at tt and band 4 at ff, so the deck stopped before it ran. The band step is now fitted from the N = 16 ratio in whatever band it holds, and its law is taken to band 0 by that step.
- **The cold-start deck's fb edge reached the PFD up to a step late.** fb came from a digital divider on the ring's edges through an adc_bridge at a 40 ps step (design review W12). The oscillator model now gives fb from its own divided phase and bounds the solver's step to a point 0.25 ps after every fb edge; on a free-running check every fb event lay 1.250 to 1.267 ps after the edge's integrated time (1 ps of it the bridge's delay), and the step between events grew to 200 ps.
- **The cold-start deck's samplers kept wrong levels and failed the calibration.** Their output was scaled to nanovolts, under vntol (1 µV), so Newton never checked it. In the tt run on commit 347746c it matched the ring's level at every delayed edge until 122 µs and then kept unrelated values (−8.6 nV where +2.6 nV was due), so the coarse search found its edges in the wrong places, the medians ran to the end of the fine line and the calibration set monitor_fail at 221.8 µs. The oscillator model now gives its phase as a sine and cosine of 1 V and the samplers give volts; a 30 µs check matched the due level at all 6250 delayed edges, and a 240 µs run (commit 86eec4f) searched both sides of mid-code and took its first medians to the half-hit point.
