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
     - Not built yet: model relock at every corner and N with the wake phase swept over one ring period in eight steps, and a logic case that fails if band search follows wake. The preload of div58 is built and its latency is printed by ``benches/div58.sp``.
   * - R2
     - A detector that samples up and dn on the delayed reference only sees fb lagging. An fb lead of any size reads as locked, so lock could be declared during pull-in.
     - high
     - ``lock_det`` samples on a delayed reference and a delayed fb and reports early and late.
     - ``benches/lock_det.sp`` with fb leading and lagging by 30, 60 and 200 ps. The logic case with fb leading by 200 ps is not built yet.
   * - R3
     - With 5% overlap, eight bands and a count over 64 cycles, a binary search could keep a band that cannot reach the target. The same search then picked the same band again without ever setting band_fail.
     - high
     - Binary search plus a neighbour comparison over 256 cycles, keep the band nearest the target, retry the neighbour after a loss of lock, band_fail after a second failure, and overlap designed well above 5%.
     - Overlap: the ``vco`` bench (row band_overlap) at every corner. The search itself is not built yet (model sweep of the target across every band boundary, and a logic case with a gap between bands).
   * - R4
     - A 5-bit coarse line of 15 ps steps reaches 465 ps, but calibration against the output period needs the next rising edge up to 800 ps away at N = 10. Calibration failed for 84% of output phases.
     - high
     - A starved coarse line with a 7-bit DAC, at least 850 ps at ff and at most 15 ps a step at ss, searched in both directions, with a failure flag.
     - ``benches/monitor_fe.py`` prints the coarse range and step. The monitor model sweep over one output period is not built yet.
   * - R5
     - 63 fine steps of 0.7 ps give 44 ps. At 8 ps rms each line moves 13.3 ps from its median, which may sit a coarse step off mid-code, so a line saturated for 42% of positions.
     - high
     - A 7-bit fine line of at least 50 ps at ff, the coarse code re-centred after the medians, clamped codes, an iteration cap and monitor_fail.
     - ``benches/monitor_fe.py`` prints the fine step and range. The monitor model at 8 ps and the logic case with the DAC at its end are not built yet.
   * - R6
     - The update algorithm stops one code past the crossing, so each of the four codes is off by up to a step. At 3 ps rms and a 1 ps step that alone took the monitor error to 29% against 25%.
     - medium
     - Interpolate each final position from the hit counts at the two codes around the crossing, and a fine step of at most 0.8 ps.
     - Not built yet: monitor model at 3 ps over fixed seeds with sub-step offsets swept.
   * - R7
     - The proportional path's resistor was taken as if a kick on vbp were a step on vctrl. The replica amplifier holds vbn, so a kick moves only the loads, which by square law gives 0.3 to 0.6 of Kv and a phase margin of 18 to 44 degrees.
     - high
     - Measure the phase kick per unit charge on the running ring and bias generator, give the model's oscillator vbp as an input, and set ICP2_MIN and ICP2_MAX from the measured gain.
     - ``benches/kick.py`` at tt prints the kick per unit charge, Kp against Kv and the bias pole. The loop bench's pump codes come from it and from per-cycle fits of the transistor lock runs (``doc/failures.md``). The agreement row at ICP2_MIN and ICP2_MAX is not built yet.
   * - R8
     - C1 holds vdd - vctrl, but the ring is biased from vbp and vbn. With the bias pole near 41 MHz, most of 5 mV at 100 MHz appears across vdd - vbp, about 22 ps peak-to-peak, while a DC pushing bench shows nothing.
     - high
     - A capacitor from vbp to vdd in ``bias_gen``, and pushing measured at DC and with 5 mV at 100 MHz with bias_gen and C1 in place.
     - The ``vco`` bench (row pushing) at every corner. The ripple row is not built yet.
   * - R9
     - About 800 BSIM-CMG devices put a 350 ns lock run at 23 to 56 minutes a corner, beyond the CI budget on small machines.
     - high
     - Measure the cost of one device-step first, plan the split lock run, settle the ripple run coarsely, and keep long sweeps in make targets.
     - The cost per device-step and every bench's CPU time are recorded in the README.
   * - R10
     - A 0.1% frequency error at the start of the ripple run leaves about 15 ps of TIE transient that outlasts the measuring window.
     - medium
     - Settle with ripple off, save the node voltages, measure with ripple on, and fail the bench unless a ripple-off run from the same state stays under 1 ps.
     - Not built yet: the ``ripple`` bench.
   * - S1
     - A 5% supply step at ss in the top band keeps the phase error above the lock window for about 22 cycles, so loss of lock fires while the loop is recovering. The retry moves to a band that cannot reach 4.0 GHz and band_fail ends the clock until reset. Writing sel ends the same way.
     - high
     - Retry first in the same band with the pumps running, then run a full band search, and set band_fail only if that fails. Clear the failure count on lock, and start a band search when sel is written.
     - Not built yet: the control logic. The rule stands in ``signoff/pending`` under ``ctrl_retry``.
   * - S2
     - The top band must reach 4.0 GHz at ss with capacitors at +20%, so at ff it runs far above 4 GHz. A divider that drops edges there reads a low count in band search and picks a faster band still, and in acquisition sends vctrl to its fast end.
     - high
     - d2s, div2 and div58 must divide correctly at the ring's highest frequency in every band and corner, checked at both ends of the control span.
     - In every band and at both ends of the control span, the ``vco`` bench counts ring periods between div58 output edges (N = 10) and prints ``div_errors``, which a goal in ``signoff/westrim.toml`` holds at zero at every corner. ``benches/div2.sp`` and ``benches/div58.sp`` print the highest input frequency that divides correctly.
   * - S3
     - After a standby of a few milliseconds, hold leakage can remove all of vdd - vctrl. At wake the ring does not start, the divider release waits for a ring edge that never comes, and the retry reuses the same band and vctrl forever. Standby during band search leaves the search unfinished.
     - high
     - A wake timeout: with no ring edge or no lock, preset vctrl and retry in the held band, then run a full band search. Restart an interrupted search at wake.
     - Not built yet: the control logic. The rule stands in ``signoff/pending`` under ``ctrl_wake_timeout``. ``benches/hold.sp`` prints the droop in standby.
   * - S4
     - In the split lock run, the only long step response comes from a behavioural oscillator fitted from the same benches as the model, so agreement cannot see a wrong Kp. A transistor run that starts in lock and stays under 2 ps gives lock_sign nothing to judge and reports zero errors even with the pump polarity reversed.
     - high
     - Apply the 50 ps reference step in the all-transistor run and compute agreement from it, and fail lock_sign when no cycle exceeds 2 ps.
     - The ``loop`` bench applies the 50 ps step to the whole transistor deck, and its sign count fails when no cycle exceeds 2 ps (``tests/test_measure.py``). Agreement is not built yet.
   * - S5
     - Delay in a starved line varies as 1/I, so equal current steps give coarse steps that differ by about 4:1. Scaling the fine step from one local coarse step against an average coarse step reads sigma 33% low at ff.
     - high
     - Measure every coarse step between two output edges in fine codes and set their sum equal to the output period, and give the monitor model the measured delay-against-code curves of both lines.
     - ``benches/monitor_fe.py`` writes both lines' delay-against-code curves and prints the ratio of the largest to the smallest coarse step. The engine and the monitor model are not built yet (``signoff/pending`` under ``monitor_step_cal``).
