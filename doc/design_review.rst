Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below was shown with a concrete failing case, and the plan was changed before design work began. A second reading of the plan added the cases S1 to S5. The last column names the test or run that covers each finding, or says that the part is not built yet. Parts not built yet are also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At wake the divider was released one ring period plus divider latency after the reference edge. The phase error then stayed above the 60 ps lock window for six cycles, so loss of lock fired and a band search ran, far beyond the 1 us relock limit.
     - high
     - Close the hold switch first, reset the PFD, preload div58 so the first fb edge lands on the reference edge, clear the lock and frequency counters, mask loss of lock for 128 reference cycles, and never enter band search from wake.
     - The ``model`` bench prints relock_ns at every N with the wake phase swept over one ring period in eight steps (row relock, every corner). The logic bench cases ``wake_20us`` and ``wake_phases`` fail if band search follows wake. ``benches/div58.sp`` prints the preload's latency.
   * - R2
     - A detector that samples up and dn on the delayed reference only sees fb lagging. An fb lead of any size reads as locked, so lock could be declared during pull-in.
     - high
     - ``lock_det`` samples on a delayed reference and a delayed fb and reports early and late.
     - ``benches/lock_det.sp`` with fb leading and lagging by 30, 60 and 200 ps, and the logic bench cases ``fb_lead_200ps`` and ``fb_lag_200ps``, which must count misses.
   * - R3
     - With 5% overlap, eight bands and a count over 64 cycles, a binary search could keep a band that cannot reach the target. The same search then picked the same band again without ever setting band_fail.
     - high
     - Binary search plus a neighbour comparison over 256 cycles, keep the band nearest the target, retry the neighbour after a loss of lock, band_fail after a second failure, and overlap designed well above 5%.
     - Overlap: the ``vco`` bench (row band_overlap) at every corner. The search: the logic bench case ``band_gap`` must end in band_fail, and the cold-start cases at each sel. The model sweep of the target across every band boundary is not built.
   * - R4
     - A 5-bit coarse line of 15 ps steps reaches 465 ps, but calibration against the output period needs the next rising edge up to 800 ps away at N = 10. Calibration failed for 84% of output phases.
     - high
     - A starved coarse line with a 7-bit DAC, at least 850 ps at ff and at most 15 ps a step at ss, searched in both directions, with a failure flag.
     - ``benches/monitor_fe.py`` and ``benches/frontend.py`` print the coarse range and step at every corner. The ``model`` bench runs the monitor model at N = 10 and 16 with the reference-to-output offset swept over one output period (rows monitor_3ps and monitor_8ps). The logic bench case ``cal_no_edge`` checks the failure flag.
   * - R5
     - 63 fine steps of 0.7 ps give 44 ps. At 8 ps rms each line moves 13.3 ps from its median, which may sit a coarse step off mid-code, so a line saturated for 42% of positions.
     - high
     - A 7-bit fine line of at least 50 ps at ff, the coarse code re-centred after the medians, clamped codes, an iteration cap and monitor_fail.
     - ``benches/frontend.py`` prints the fine step and range. The ``model`` bench's row monitor_8ps runs the monitor model at 8 ps on each corner's measured curves, and the logic bench case ``fine_dac_end`` must set monitor_fail.
   * - R6
     - The update algorithm stops one code past the crossing, so each of the four codes is off by up to a step. At 3 ps rms and a 1 ps step that alone took the monitor error to 29% against 25%.
     - medium
     - Interpolate each final position from the hit counts at the two codes around the crossing, and a fine step of at most 0.8 ps.
     - The ``model`` bench's row monitor_3ps (monitor model at 3 ps, fixed seeds, offsets swept over one output period, which covers every sub-step position). ``tests/test_monitor_rtl.py`` shows that the RTL engine and the monitor model give the same codes, counts and estimate on recorded decision streams.
   * - R7
     - The proportional path's resistor was taken as if a kick on vbp were a step on vctrl. The replica amplifier holds vbn, so a kick moves only the loads, which by square law gives 0.3 to 0.6 of Kv and a phase margin of 18 to 44 degrees.
     - high
     - Measure the phase kick per unit charge on the running ring and bias generator, give the model's oscillator vbp as an input, and set ICP2_MIN and ICP2_MAX from the measured gain.
     - The ``model`` bench measures Kp, gm_b and the bias pole at every corner and prints bandwidth and phase margin at ICP2_MIN, nominal and ICP2_MAX for every N. ``make agreement-trim-ends`` runs the ten-cycle run and the model step at ICP2_MIN (27) and ICP2_MAX (63): agreement 3.56 and 3.83% at tt, 1.95 and 1.37% at ss, 8.29 and 7.47% at ff (``doc/results.md``), where ICP2_MAX brings two wrong-sign cycles near the pumps' balance point (``pump_balance``).
   * - R8
     - C1 holds vdd - vctrl, but the ring is biased from vbp and vbn. With the bias pole near 41 MHz, most of 5 mV at 100 MHz appears across vdd - vbp, about 22 ps peak-to-peak, while a DC pushing bench shows nothing.
     - high
     - A capacitor from vbp to vdd in ``bias_gen``, and pushing measured at DC and with 5 mV at 100 MHz with bias_gen and C1 in place.
     - The ``vco`` bench (row pushing) at every corner. The ``ripple`` bench in the sign-off run runs the loop-alone transistor deck for 20 ns with 5 mV at 100 MHz through 0.5 ohm: 1.591, 1.699 and 1.350 ps peak-to-peak at tt, ss and ff against 10 ps (row ripple_jitter, CI run of commit 3710eac).
   * - R9
     - About 800 BSIM-CMG devices put a 350 ns lock run at 23 to 56 minutes a corner, beyond the CI budget on small machines.
     - high
     - Measure the cost of one device-step first, plan the split lock run, settle the ripple run coarsely, and keep long sweeps in make targets.
     - The cost per device-step and every bench's CPU time are recorded in ``doc/results.md``. The ripple bench settles at the restarts' 1.25 ps step, since the ring's simulated frequency depends on the step, and costs 57 to 93 CPU minutes a corner against the plan's 20 (``cpu_budget`` in ``signoff/pending``).
   * - R10
     - A 0.1% frequency error at the start of the ripple run leaves about 15 ps of TIE transient that outlasts the measuring window.
     - medium
     - Settle with ripple off, save the node voltages, measure with ripple on, and fail the bench unless a ripple-off run from the same state stays under 1 ps.
     - The ``ripple`` bench restarts its ripple-on and ripple-off runs from every node saved after its settle with ``.ic`` and fails when the ripple-off run moves 1 ps or more. The settle starts from the bench's own ring-alone run near lock at the restarts' step and runs two locked cycles; the ripple-off run moves 0.294, 0.219 and 0.203 ps at tt, ss and ff (CI run of commit 3710eac). In its first runs the check caught 1.14 ps at tt and 4.55 ps at ss, from a settle at a coarser step than the restarts.
   * - S1
     - A 5% supply step at ss in the top band keeps the phase error above the lock window for about 22 cycles, so loss of lock fires while the loop is recovering. The retry moves to a band that cannot reach 4.0 GHz and band_fail ends the clock until reset. Writing sel ends the same way.
     - high
     - Retry first in the same band with the pumps running, then run a full band search, and set band_fail only if that fails. Clear the failure count on lock, and start a band search when sel is written.
     - The logic bench case ``supply_step_ss`` (relock in its own band, no search) and ``sel_write``.
   * - S2
     - The top band must reach 4.0 GHz at ss with capacitors at +20%, so at ff it runs far above 4 GHz. A divider that drops edges there reads a low count in band search and picks a faster band still, and in acquisition sends vctrl to its fast end.
     - high
     - d2s, div2 and div58 must divide correctly at the ring's highest frequency in every band and corner, checked at both ends of the control span.
     - In every band and at both ends of the control span, the ``vco`` bench counts ring periods between div58 output edges (N = 10) and prints ``div_errors``, which a goal in ``signoff/westrim.toml`` holds at zero at every corner. ``benches/div2.sp`` and ``benches/div58.sp`` print the highest input frequency that divides correctly.
   * - S3
     - After a standby of a few milliseconds, hold leakage can remove all of vdd - vctrl. At wake the ring does not start, the divider release waits for a ring edge that never comes, and the retry reuses the same band and vctrl forever. Standby during band search leaves the search unfinished.
     - high
     - A wake timeout: with no ring edge or no lock, preset vctrl and retry in the held band, then run a full band search. Restart an interrupted search at wake.
     - The logic bench cases ``wake_dead_ring``, ``wake_band_drift``, ``standby_search`` and ``sel_in_standby``. ``benches/hold.sp`` prints the droop in standby and the run-mode leakage into vctrl.
   * - S4
     - In the split lock run, the only long step response comes from a behavioural oscillator fitted from the same benches as the model, so agreement cannot see a wrong Kp. A transistor run that starts in lock and stays under 2 ps gives lock_sign nothing to judge and reports zero errors even with the pump polarity reversed.
     - high
     - Apply the 50 ps reference step in the all-transistor run and compute agreement from it, and fail lock_sign when no cycle exceeds 2 ps.
     - The ``loop`` bench applies the 50 ps step to the ten-cycle whole transistor run, computes agreement from it, and its sign count fails when no cycle exceeds 2 ps (``tests/test_measure.py``).
   * - S5
     - Delay in a starved line varies as 1/I, so equal current steps give coarse steps that differ by about 4:1. Scaling the fine step from one local coarse step against an average coarse step reads sigma 33% low at ff.
     - high
     - Measure every coarse step between two output edges in fine codes and set their sum equal to the output period, and give the monitor model the measured delay-against-code curves of both lines.
     - ``benches/frontend.py`` gives the model bench both lines' delay-against-code curves at every corner. The engine measures the three coarse steps next to each of the two output edges in fine codes and takes their mean for the steps between, since a step can be measured only where an output edge falls within the fine range. Every step is not measured, so ``monitor_step_cal`` stays in ``signoff/pending``.
   * - V1
     - The lock row read the loop's undershoot, 7.09 ps at cycle 30 after a 50 ps step with damping near 1, and ss was still 16.6 ps off after 30 cycles.
     - high
     - The ``loop`` bench takes the split form. A settling run (Verilog-A oscillator and XSPICE dividers fitted at the corner, every other loop block as transistors) runs for at least 10/wn after the step plus 20 compared cycles, and ten reference cycles of the whole transistor deck carry the same step. ``make lock-long`` runs the whole deck until settled, outside CI.
     - ``loop`` bench at every corner: final_error_ps and drift_ps from the settling run, count_errors, sign_errors and agreement from the staged ten-cycle run, which trims the whole deck to its own lock frequency before the step. The sign-off loop runs of this state end the settling run within 3.7, 3.1 and 2.2 ps at tt, ss and ff, and the ten-cycle runs count no error of either kind (``doc/results.md``). ``make lock-long`` ran on earlier starts and was stopped before its end at every corner (``doc/results.md``, ``signoff/pending``).
   * - V2
     - At the default tolerances a per-cycle charge of a few aC on C1 lies under vntol and reltol, and the pumps' balance point moved from +2.8 to -8 ps without a traced cause.
     - high
     - Loop decks set reltol 1e-4, vntol 1e-9 and chgtol 1e-16, and take per-cycle charge from C1's own current. The pump bench measures the net charge at zero phase error at each corner's locked vbn.
     - Loop decks run at reltol 1e-3, vntol 1e-9 and chgtol 1e-16, and per-cycle charge comes from C1's own current. ``make loop-tolerance`` repeats the tt settling run at ten times tighter tolerance and half the step and pacing period. It moves the final error by 0.255 ps and leaves C1's charge against the error unchanged (balance point −3.21 ps in both runs), but ten cycles within 0.3 ps of the balance point change the sign of a charge of at most 0.5 aC, so ``loop_tolerance`` stays in ``signoff/pending``. Its first run showed that the fb bridge's step, not the charge, moved the final error, and the fast pacing was tightened (``doc/failures.md``). ``benches/pump.py`` prints the balance in ps at every corner, 0.17, 0.87 and 6.3 ps for icp1, and its 3 sigma over ten mismatch seeds at tt, 161 ps; the balance at ff and the spread under mismatch stand in ``signoff/pending``. The pump bench's tt balance moves by 0.011 ps at ten times tighter tolerance.
   * - V3
     - At ff the whole deck's operating point failed and the start from zero stopped at 2.56 ns; the models returned NaN at 3 to 4 ps steps at every corner.
     - high
     - ``benches/core_deck.py`` starts the whole deck with no operating point, from zero with a 2 ns supply ramp and the logic in reset. The d2s dummy driver, whose unloaded output was a 0.05 ps node, now has its drains on the rails.
     - ``python3 benches/core_deck.py`` start checks at tt, ss and ff. Over 31 ns the whole deck runs at 2 ps at tt, 5 ps at ss and 1.5 ps at ff, and stops at 3 and 4 ps at tt and 2 ps at ff (``doc/results.md``). The ``vco`` bench starts at every corner; the ``loop`` bench's whole-deck runs take 2, 4 and 1.5 ps, each with one retry at a smaller step.
   * - V4
     - icp2 ran at code 63, so the trim could only lower the proportional gain, and pump currents at the loop's own bias were not measured.
     - high
     - cp takes an instance parameter ``unit``; the proportional pump runs at unit 2 with its nominal code 41 in 27 to 63. ``model/codes.py`` holds the codes, chosen from the three corners' fits, and the RTL's reset values equal them.
     - The ``model`` bench prints bandwidth and phase margin at ICP2_MIN, nominal and ICP2_MAX for N = 10, 12, 14 and 16 at every corner, with pump currents at that corner's locked vbn. ``tests/test_model_codes.py`` compares the RTL with ``model/codes.py``.
   * - V5
     - Kv is 17.5 to 51 GHz/V against the plan's 6, and the control-path noise budget was made at 6 GHz/V.
     - medium
     - Measure first; lower Kv only if the model's rows or the control-path noise share miss.
     - The ``model`` bench's bandwidth and phase margin rows at every corner and N are met with today's Kv. Its noise budget (``model/noise.py`` from ``benches/isf.py`` and ``benches/noise_sources.py``) prints the control-path share: 5.59 ps at ss at the nominal code and 4.57 ps at ICP2_MAX, mostly the replica amplifier's noise times Kv, against 2.0 ps. The lower Kv that V5 then asks for is not made (``kv_lowering`` in ``signoff/pending``).
   * - V6
     - The vco bench cost 14 to 20 CPU minutes a corner and the loop bench 32, past what a 2-core CI machine can run in 120 minutes.
     - high
     - The split loop bench, a cheaper vco bench, and every command bench printing cpu_s.
     - Each command bench prints cpu_s, and ``doc/results.md`` records each bench's CPU from the CI run. The CI run of a9a61aa took 245.6 CPU minutes, over the 200 allowed, mostly the loop bench at 44 to 54 CPU minutes a corner and the model bench, which now runs the noise budget and the trim, at 17 to 20. The ripple bench, at 57 to 93 CPU minutes a corner, runs outside the sign-off run. ``cpu_budget`` stands in ``signoff/pending``.
   * - V7
     - The comparator window came from an assumed 2 mV of input noise.
     - medium
     - The window comes from the comparator's own device noise: .noise at the decision's bias point, integrated over the sense amplifier's integration time and referred to input time through clk_out's slope.
     - ``benches/frontend.py`` (comparator_window_ps, printed by the ``model`` bench at every corner and used by the monitor model).
   * - V8
     - On a clean clone ``make loop`` stopped with an error before writing its plot, because ``signoff sim`` exits non-zero when a row misses.
     - medium
     - ``make loop`` reads the bench's own figures and writes the plot whenever the simulation ran, and fails only when it did not.
     - Both README commands run on a clean clone with an empty HOME.

Second analog core
------------------

The review of logic, model and corners found W1 to W12. W1 to W6 are answered by the second analog core, and W7 to W12 by the logic's repairs, the monitor's PWL check and the model's supply fit. Its plan (``doc/second_core.md``) was reviewed before its design by a reviewer who had no part in it and was given only the specification and that plan. The reviewer worked its cases by hand and with small ngspice runs of a ring cell sized to the plan's own figures, and found X1 to X9. The second core is in the product netlists since commit 1821439, with its pump codes from its own fits (commit 2d0f992), and its mismatch bench is in the sign-off run. The runs named below are those of the second core unless a row says otherwise; ``doc/second_core.md`` gives their tables.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Pump legs in weak inversion (gm/Id about 31 /V): a 15 mV shift on one leg moves icp1's up current by 59%, and the balance spreads 161 ps (icp1) and 88 ps (icp2) at 3 sigma over ten seeds, so about a third of parts never declare lock.
     - high
     - Every current device of cp a stack of four 400 nm gates at one density (gm/Id 10 to 14 /V at tt), code switches at the drain, a dump buffer with a split pair and a long mirror; the PFD's reset without its delay pair, so its overlap falls; icp1 and icp2 at three and six units with the lower Kv.
     - ``mismatch`` bench in the sign-off run (ten seeds of 15 mV on both pumps, the PFD and lock_det at the tt lock control): 47.6 ps (icp1) and 24.9 ps (icp2) at 3 sigma on the second core (run of commit 93ebe0f), the fourth recorded attempt after 161, 189 and 84 ps, against 15; lock_det's window holds the spread with 15.4 ps to spare, so lock is declared under mismatch (``lock_window_margin`` met). Balance at zero mismatch 1.75, 1.69 and 0.52 ps at tt, ss and ff against 1 (model bench). Not met; ``pump_balance`` and ``pump_balance_spread`` in ``signoff/pending``.
   * - W2
     - The replica amplifier's noise times a Kv of 17.5 to 51 GHz/V sets the jitter; the jitter row holds at ss by 0.09 ps at the top trim code only.
     - high
     - A 900 ohm fixed load beside each symmetric load, carried in the replica too, lowers Kv/f to 1.8 to 2.9 /V; capacitor bands carry process, voltage and temperature; a full-size replica and a 128-fin amplifier pair on a mirrored tail.
     - ``vco`` bench: Kv at 4.0 GHz 9.42, 7.04 and 11.49 GHz/V at tt, ss and ff (1.63:1), every vco row met. ``benches/bias_noise.py``: the amplifier's noise referred to vctrl about 4.8 and 6.3 nV/rtHz at tt and ss, against 8.1 nV/rtHz. ``model`` bench on commit b79b39c: trimmed jitter 2.22, 2.93 and 1.58 ps and control-path share 1.31, 1.56 and 1.05 ps at tt, ss and ff; ``kv_4g``, ``control_noise``, ``jitter_tt_ff`` and ``jitter_ss_margin`` met.
   * - W3
     - The span's fast end put the tail in triode, so the ring stopped at ss and −40 °C, and band 7's slow end ran at 2.754 GHz at ff, 125 °C and 0.665 V.
     - high
     - Bands that carry the range, a pair sized for a gain of 1.5 at both span ends, and a clamp: a two-stage comparator against a quarter of vdd drives an 8-fin device from vdd into vctrl, whose gate sits at vss inside the span.
     - ``benches/clamp.py`` and the ``vco`` bench at the four crossings (``benches/crossings.py``): the ring runs at both ends of every band and with vctrl pulled into the clamp, least gain 1.69, band 7's slow end at most 2.349 GHz, clamp leakage 1 to 7 pA at mid-span. Both cases are kept as rows of ``signoff/crossings.toml``, whose corners are the four crossings (``make crossings-signoff``, outside CI): at ss, −40 °C the least gain is 2.97, and at ff, 125 °C, 0.665 V band 7's slow end is 2.349 GHz (vco and clamp benches at commit 34a6027). ``make ring-stop`` (model): a ring stopped below the span restarts and relocks within 356 to 936 ns of the start at tt, ss and ff, with the stop placed at the span's slow end by assumption.
   * - W4
     - No device carried junction areas, so every transistor figure ran without junction capacitance.
     - high
     - ASEJ, ADEJ, PSEJ and PDEJ on every device from the 27 nm fin pitch and 34 nm of diffusion between gates, with the device model's default junction parameters.
     - ``tests/test_junctions.py`` passes on every device line of ``spice/``. With junction areas the first pumps' balance took the settling run to 15.2 and 15.4 ps at tt and ff, so the areas landed with the second core's pumps, whose settling runs end at 3.24, 1.47 and 3.02 ps (loop bench on commit 93ebe0f).
   * - W5
     - Every flicker figure is the device model's default, and the budget did not say so.
     - medium
     - The budget also gives the trimmed jitter with every flicker part ten times larger, each measured density split into W + F/f below 3 MHz.
     - ``model`` bench: jitter_flicker10_ps at every corner (``model/noise.py``, ``scale_flicker``, with its tests).
   * - W6
     - The ripple row runs outside sign-off and the run takes 245.6 CPU minutes against 200.
     - high
     - A loop-alone deck without the monitor's internals and with their input loads, taken so far by the ten-cycle run; the ripple bench is to take it too.
     - The ten-cycle run takes the loop-alone core, 279 fewer devices (``doc/results.md``). The ripple bench now runs in the sign-off run: ring-alone runs at the restarts' step give its control and its starting state, lock_det is left out with its input loads kept (14% less CPU a point), the settle runs two locked cycles and the two 20 ns restarts run side by side, 929, 923, 906 CPU s at tt, ss and ff against 16 minutes a corner (CI run of commit 3710eac). The whole run still takes more than 200 CPU minutes (``cpu_budget`` in ``signoff/pending``).
   * - W7
     - A SEL write on the cycle where standby is first seen in the fail state, or on the last wake cycle, was lost: the logic returned to the fail state with STATUS 0x00, or aligned in the old band with the new N.
     - high
     - Every accepted SEL write sets a search request, cleared when a full search starts and read first in the fail state, at standby entry and at the wake exit.
     - Logic bench cases ``sel_standby_cycles`` and ``sel_fail_cycles``, one SEL write a pass on every cycle from standby entry to the wake exit, from lock and from band_fail; planted faults ``wake_reads_stored_request`` and ``wake_fail_first`` each fail them (``tests/test_logic_faults.py``). CI run of commit b89714a.
   * - W8
     - Clearing trim enable or writing ICP2 during a trim left it running to trim_done, and a write of ICP2_MAX under the trim's best code left ICP2 above ICP2_MAX.
     - high
     - The trim stops when trim enable falls or ICP2, ICP2_MIN or ICP2_MAX is written, leaves ICP2 as written and trim_done clear, and its own writes pass the register clamp.
     - Cases ``trim_stop_enable``, ``trim_stop_icp2``, ``trim_stop_min`` and ``trim_stop_max``, with the planted faults ``trim_ignores_enable``, ``icp2_write_not_seen``, ``min_write_not_seen`` and ``max_write_not_seen``. No case shows the clamp on the trim's own writes, because a limit write stops the trim and a register write wins over a trim write in the same cycle, so every trim write already lies within the limits.
   * - W9
     - With ref_clk stopped for 20 µs locked stayed high and the PFD held dn on, because every counter ran on ref_clk.
     - high
     - A watchdog on fb_clk counts fb edges since the last reference toggle seen; at 32 it clears locked and gates the pumps, and the return runs the failure path from a preset. Its toggle waits for fb's echo, since a free-running toggle aliased with fb near twice the reference period and stopped every search at ss in the model deck (``doc/failures.md``). The limit's reason is in the README, section Sequence.
     - Cases ``ref_stop_20us`` and ``ref_stop_search`` (a return during a search restarts it), and the ``crossing`` case's ``no_false_ref_loss`` with fb from 61 MHz to 1.2 GHz; planted faults ``locked_not_gated``, ``ref_return_ignored``, ``ref_return_search_kept`` and ``ref_toggle_free``. ``make supply-step`` at ss on commit 580fb8f searches and locks at the nominal supply.
   * - W10
     - The bench's setup writes fell inside the reset synchroniser, so 17 of 25 cases ran with the monitor and trim on; two ICP1 checks compared against the reset value, the reset case read registers held in reset, and the lock rules were never tested alone.
     - high
     - Setup writes wait out the synchroniser and are read back (``setup_`` checks); each compared value differs from the reset value and the other outcomes; cases for the 64-cycle lock rule, four misses in 16 and the 251 to 261 count window, each at its boundary.
     - Logic bench, 36 cases (``logic_cases``), every check family failed once by one of 22 planted faults in ``tests/faults/``, each applied to a copy of ``rtl/`` by ``tests/test_logic_faults.py``; new cases ``lock_rule_64``, ``miss_rule_4_in_16`` and ``count_window``. CI run of commit b89714a.
   * - W11
     - No monitor bench passed a jittered edge through a circuit; the monitor rows drew hit counts from the model's formula.
     - medium
     - ``benches/monitor_pwl.py`` writes fixed-seed Gaussian clk_out edges (3 and 8 ps rms) as PWL into the coarse line, both fine lines and their comparators on transistors, at eight codes across both ends of the dead zone, 100 edges a code, and compares the hit counts with the monitor model's prediction in binomial standard deviations.
     - Project row ``monitor_pwl`` of the model bench, at most 3: 1.86, 2.49 and 3.84 at tt, ss and ff (CI run of commit b89714a). Not met at ff and pending with three recorded attempts (``signoff/pending``); the 100 edges a code are fewer than the few hundred planned, for CPU.
   * - W12
     - The model had no pushing, its cold-start deck's lock detector flagged at about 9 ps, its fb reached the PFD on a 40 ps grid, Kp came from a 10 mV step, and the cold start stopped before the monitor's first estimate.
     - medium
     - Pushing at each ratio's lock control, lock_det's quiet window and Kp from a pair of opposite 1 mV vbp steps fitted per corner by the model bench into ``model/fits``, and every deck writer takes them; the cold-start deck puts a time point just after every fb edge and runs the monitor on the tt front-end figures.
     - ``make supply-step`` (S1, ss, N = 16, commit 580fb8f): four 5% steps once locked, lock never lost, peak phase error 6 to 7 ps, no band search. ``make cold-start`` (tt, commit 580fb8f, 2846 CPU s): band search 0.16 to 4.51 µs, lock at 5.05 µs and never lost, first estimate 2.99 ps at 673.36 µs against 3 ps put in, first trim step at 673.36 µs, ICP2 at 61 by 1200 µs (``doc/cold_start.md``). Model rows on the renewed fits in the CI run of commit b89714a. The codes that ``model/select_codes.py`` gives on the renewed fits are not adopted yet (``pump_codes_refit`` in ``signoff/pending``).
   * - X1
     - A follower clamp biased a threshold above the span's end leaks 9 to 100 nA per fin at ff and 125 °C inside the span, 9 to 100 ps of static offset, or holds only far past the span.
     - high
     - A comparator-driven clamp whose device's gate sits at vss inside the span.
     - ``benches/clamp.py`` at every corner and crossing: 1 to 7 pA at mid-span and at most 254 pA at the fast end (ff, 125 °C, 0.665 V), vctrl held within 45 mV of the clamp point against 0.2 mA.
   * - X2
     - The loop's bandwidth leaves 5 to 20 MHz at the trim range's ends: 3.9 to 4.8 MHz and 43 to 48 degrees at code 27 at ss, 125 °C, 0.665 V with R and C at −20%, and 23 MHz at code 63 at ff with R and C at +20%.
     - high
     - A narrower trim window chosen from the three fits: ICP2 47 to 63 (nominal 54) with icp1 22, 20, 19 and 14, where the selector holds 5.5 MHz and 52 degrees at every corner and ratio. A pump reference that does not follow the tail (X6) is not built.
     - First attempt (window 27 to 63): 3.74 MHz and 43.6 degrees at N = 16, ICP2_MIN at ss. Second (window 47 to 63, model bench on commit b79b39c): least bandwidth 9.37, 5.48 and 11.88 MHz, most 15.73 MHz, least margin 59.2, 52.5 and 52.2 degrees at tt, ss and ff. The R and C crossings of this case have not run on the loop.
   * - X3
     - With a capacitor ratio of 3.2 the bands overlap by 0.1% at ss, 125 °C, 0.665 V with R and C at −20%.
     - high
     - Band 7's capacitance about three times band 0's, so adjacent bands sit 21 to 26% apart at band 0, and the span 0.25 to 0.45 V.
     - ``vco`` bench at that crossing: 8.00% overlap; 15.2 to 27.3% at tt, ss and ff.
   * - X4
     - The replica amplifier's tail has no headroom at one end of the span at 0.665 V (−0.03 V at ss and −40 °C).
     - high
     - Not fixed. A complementary input pair is proposed.
     - ``benches/bias_noise.py``: the tail keeps 20 to 71 mV at the slow end, and the replica misses vctrl by 14 mV at the fast end at ss (``bias_amp_headroom`` in ``signoff/pending``).
   * - X5
     - Kv at 4.0 GHz over 12 GHz/V and over 2:1 between corners, because the resistor's ±20% does not follow the load devices.
     - medium
     - Met at the three corners (7.04 to 11.49 GHz/V, 1.63:1). A fixed load that follows the load devices is proposed for the crossings.
     - ``vco`` bench: 13.52 GHz/V at ff with R and C at +20% (``signoff/crossings.toml`` at commit 34a6027), 2.2:1 over corners and crossings (``crossings:spec:kv_4g`` in ``signoff/pending``).
   * - X6
     - Pumps mirrored from vbn follow the tail current, which moves 0.75 to 1.30 times with the lock's place in its band, and jump where the tail leaves saturation.
     - medium
     - Not fixed; a pump reference that does not follow the tail, scaled by band, is proposed.
     - The X2 runs hold the rows at the three corners without it; ``pump_reference`` in ``signoff/pending``.
   * - X7
     - A four-stage ring needs a stage gain of at least 1.41, and the weak end is the hot slow end (1.51 at ss, 125 °C, R and C −20%).
     - low
     - Pair widened to 88 fins; gain at least 1.5 at both span ends and at the clamp point.
     - ``benches/clamp.py``: least gain 1.69 (ss with R and C at −20%, slow end).
   * - X8
     - A 15 ps static offset gives about 1.8 ps of periodic jitter, not under 1 ps, and ten seeds bound sigma only within a factor of 1.83 at 95%.
     - low
     - The mismatch bench prints the periodic jitter of its 3 sigma offset; the budget of the spread is to be restated with the pumps' next design.
     - ``benches/mismatch.py`` prints periodic_jitter_pp_ps: 12.7 ps at the 84 ps spread on the first ring's bias, 8.72 ps at the second core's 47.6 ps (run of commit 93ebe0f).
   * - X9
     - At vdd − vctrl = 0 the replica balances at zero tail current, so the pumps carry none.
     - low
     - The preset puts vctrl at mid-span before band search, and the amplifier's tail comes from a fixed reference.
     - ``vco`` bench wake from the zero-current state: 4.3 to 7.7 ns. A power-up run from vctrl = vdd has not run.

Review of the second analog core
--------------------------------

The second core was reviewed after it met its jitter and Kv targets, by a reviewer who had no part in it, with held-out runs of its blocks. The review found Y1 to Y9. Y2, Y3 and Y5 to Y7 are answered in the product and the sign-off run; Y1, Y4, Y8 and Y9 belong to the calibrating pump offset and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - The PFD keeps both pulses on for 37 to 62 ps, 1.5 to 2.5 times the plan's 25 ps, with no reset delay as a designed element, and every pump mismatch scales with that time.
     - medium
     - Not fixed yet. Flip-flops with a fast reset and a sized reset delay are planned with the calibrating pump offset.
     - None yet (``pfd_reset_delay`` in ``signoff/pending``).
   * - Y2
     - ``signoff/crossings.toml`` was never run by CI, so a change that stops the ring again at ss and −40 °C would land green.
     - high
     - ``make test`` runs ``signoff run`` on every configuration in ``signoff/``, the locked limits file aside. The vco bench runs at the crossings without pushing, drift and the wake (``--crossing``), which no crossing row reads.
     - The crossing rows in the CI log of commit 3710eac: every crossing row met but ``crossings:spec:kv_4g`` (13.198 GHz/V at ff with R and C +20%), which stays in ``signoff/pending``. The pump deck now reaches its end at every crossing (``pump_deck_end``; its stop came from 0 V meters in series with the held outputs).
   * - Y3
     - The band capacitors' bottom plates float while their switches are off, so the ring slows by about 900 ppm over the first 150 ns at ss after every start, band change and wake.
     - high
     - Each off plate is held at vdd through a resistor a hundred times its capacitor's reactance at 4 GHz (250, 125 and 62 kΩ), each pair's resistors fed by a one-fin sram pmos whose gate is the band bit.
     - ``vco`` bench, drift_ppm_per_ns (project row ``band_drift``, at most 0.1): 0.0005, 0.0087 and 0.0006 ppm a ns at tt, ss and ff (commit a0f1485), against 0.898 at ss with the ties taken out of a copy. The ripple bench's settle at ss now flattens, and its ripple-off run moves 0.219 ps (CI run of commit 3710eac).
   * - Y4
     - At a 3σ pump mismatch the reference spur alone gives 8.7 ps peak-to-peak of periodic jitter, so a 3σ part with the 100 MHz ripple sits near the 10 ps row.
     - high
     - Not fixed yet: the offset trim of the calibrating pump offset.
     - Goal ``dj_3sigma_tt_ps`` (the mismatch bench's ``pj_3sigma_ps`` plus the ripple bench's tt figure, at most 10 ps), pending: 10.40 ps for the spur alone on 30 seeds plus 1.591 ps of ripple (CI run of commit 3710eac).
   * - Y5
     - The pumps' bias takes about 80 ns to settle after pump_en, while the wake sequence, the model's relock and the ten-cycle run assume about 8.
     - medium
     - For a window of 12 to 27 ns after pump_en (1 Mohm into 30 fF), diodes fifteen and three times the pd and nb diodes at their density drive pd and nb to their own levels, and rep is held at dump. The model bench measures the pumps' start at its corner and gives the behavioural pumps that rise in the relock sweep; the ten-cycle run raises pump_en at 3 ns with the PFD in reset and holds its step until pd and nb of both pumps stay within 1% of their DC drive, and fails otherwise.
     - ``cp_start`` deck, start_ns (row ``pump_start``, at most 40 ns, every corner and crossing): 23.3, 34.3, 14.9 ns at tt, ss and ff and 17.5 to 32.3 ns at the crossings; model bench pump_start_ns 30.4, 35.1, 26.5 ns and relock 392, 452, 332 ns; the loop bench's bias check, settled 24, 32, 16 ns after pump_en (CI run of commit 3710eac).
   * - Y6
     - In standby with codes set the pumps draw 129 µA through their standby ties, code switches and dump steering switches.
     - medium
     - Each leg's code switches close only while en is high (a nand of the bit and en for the source switch, its inverse for the sink switch), so no enabled leg meets its standby tie.
     - ``cp_start`` deck, standby_ua at codes 63 (row ``pump_standby``, at most 1 µA at tt): 0.671 µA at tt (CI run of commit 3710eac), against 192 µA before. The power bench's standby figure is not built.
   * - Y7
     - On 30 seeds it never used the mismatch bench gave 44.0 ps (icp1) and 36.2 ps (icp2) at 3σ against 47.6 and 24.9 on its own ten; its 4 ps window grid read 78 ps where a 1 ps sweep reads 75; its lock bias came from a committed copy of the model bench's fit.
     - medium
     - 30 fixed seeds; lock_det's window searched per part and side to 1 ps, the nominal part's search checked against a 1 ps sweep; the lock control from the bench's own ring search and the edge shift per fC from its own kicks; the rows' reason gives the bench's cost and the kit's lack of mismatch models.
     - ``mismatch`` bench at tt (CI run of commit 3710eac): 50.8 ps (icp1) and 31.7 ps (icp2) at 3σ, window 74 ps, margin 8.2 ps, 373 CPU s; ``tests/test_mismatch.py`` holds the search equal to the 1 ps sweep.
   * - Y8
     - The monitor's model and budget leave out the delay lines' own jitter, which the comparators add to every estimate.
     - medium
     - Not fixed yet.
     - None yet (``monitor_line_jitter`` in ``signoff/pending``).
   * - Y9
     - The trim always walks to the top of its window, because the least jitter lies at or beyond ICP2_MAX at every corner and N.
     - high
     - Not fixed yet: a stated reference noise and a wider ICP2 window.
     - None yet (``trim_window_optimum`` in ``signoff/pending``).
