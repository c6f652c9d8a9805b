# Pumps and PFD in strong inversion

## Design

We rebuilt cp with every current device as a stack of four gates of 400 nm, with unit fins per unit of current: the pmos diode that takes the reference from the ring-tail mirror (16 units), the sink diode (16), the replica legs (8 and 8), the amplifier tail (16), the dump buffer's tail (96) and every leg (2^b units for bit b). Mirror masters, replica and legs therefore run at one density, and `unit` now scales every device's fins, so icp1 (unit 1) and icp2 (unit 2) run at the same density too. At the tt lock bias a unit runs at gm/Id of about 14 /V (nmos) and 10 /V (pmos), against about 31 /V before; 9 and 5 /V at ss, 19 and 14 /V at ff. The ring-tail mirror (Nmref) and the steering switches are unchanged, so the pumps still track the ring's bias and load the pfd as before.

These pumps are in `spice/` with the second core since commit 1821439, at three units (icp1) and six (icp2). The figures below were made on the first ring at commit e003beb unless a row says otherwise; the second core's are in `doc/second_core.md`.

Each leg's code switch now sits between the steering node (tn or tp) and the leg's stack, so an off stack holds its inner nodes at the rail; with the switch at the source the off stacks' nodes floated and every operating point needed gmin stepping with singular-matrix warnings. A code switch takes at most 8 fins, since its drain loads tn or tp.

The dump buffer holds the dump node at out while the legs are steered away from the output. Its offset moves tn and tp by that offset at each switching, and the charge of their load then goes into the output, the largest term of the pumps' spread under mismatch. We split its input pair into sixteen one-fin devices a side at 60 nm and made its mirror a stack of four 200 nm gates at 32 unit fins, whose gate sits near out at every corner. Its systematic offset is -1.4, +2.4 and -1.4 mV at the tt, ss and ff lock controls (against -6.5, +11.8 and -1.1 mV with the 40 nm mirror and 20 nm pair).

The pfd's reset now takes the and of both outputs straight to its or with rst, without the delay pair, and both flip-flops and the reset gates are slvt. The loop through the latches alone holds up and dn on for long enough that both pumps' switches turn fully on.

| Port | Change |
|---|---|
| cp: up, upb, dn, dnb, c0 to c5, vbn, out, en, vdd, vss, parameter unit | none |
| pfd: ref, fb, rst, up, upb, dn, dnb, vdd, vss | none |

## Start and standby

We made the pumps' bias settle within ten reference cycles of pump_en and took every path between the rails out of standby (design review Y5 and Y6).

Standby. Each leg's code switches now close only while en is high: a nand of the code bit and en drives the source switch and its inverse the sink switch. In standby every enabled leg's drains sit on their ties with both switches open, so vdd no longer reaches vss through the source tie, tp, dump, tn and the sink tie at any code, and tn, tp and dump rest between open switches as they did at code 0.

Start. pd and nb load the gates of every stacked leg, about 207 and 87 unit fins of 400 nm gates, and before they charged from the unit reference alone, with a small-signal time constant near 15 ns at tt. For a window after en rises, a diode fifteen times the pd diode at its density, fed fifteen times the reference, drives pd through an nmos switch, and a diode three times the nb diode, fed from the boost node, drives nb through a pmos switch. Each runs at its main diode's density, so it settles at the node's own level within a few ns and its release leaves pd and nb near their final levels. rep is held at dump during the window: with rep starting at vdd, the replica amplifier slewed for about 15 ns and rang after the release. The window is en through 1 MΩ into a 28-fin gate capacitor of 2 µm, about 16 ns at tt; with a plate capacitor it fell to 7 ns at ff, 125 °C with R and C at −20%, before pd had settled. Off, the boost switches sit with their gates beyond both ends, so they leak nothing into pd or nb, and the boost stacks' inner nodes are tied like the others.

| Net or device | Role |
|---|---|
| c0g to c5g, c0m to c5m | sink switches' gates, nand's inner nodes |
| bta, btb, bst, bstb, bsm | window: en through the RC, its inverse, boost and its inverse |
| pb, rab, Nmrefb, Nmpbd | boost reference and diode on pd |
| fb, nbb, Nmnbf, Nmnbd | boost feed and diode on nb |
| Nmbrep | holds rep at dump during the window |

`benches/cp.sp` runs a second transient after its first, both pumps at their product units (3 and 6) at a lock-like vbn of 0.29 V, codes 63, the pfd held in reset and the outputs held at vdd − 0.33 V, from standby with en rising at 3 ns. start_ns is the time from the middle of en's edge until pd and nb of both pumps stay within 1% of their final gate drive (vdd − pd, nb) from the operating point with en high; standby_ua is the pumps' supply current before en rises. At gm/Id of 10 to 14 /V, 1% of the drive is 3 to 5% of a leg's current.

Results (transistors, cp deck, `signoff sim signoff/westrim.toml cp --corner C` and `signoff/crossings.toml` for the crossings):

RESULTS_TABLE

## Mismatch bench

`benches/mismatch.py` finds its own lock bias at the corner: the ring, bias_gen and hold of the vco bench at the control that gives 4.0 GHz (N = 16), by the kick bench's band table and the vco bench's search, then a sink and a source kick of 2 fC on vbp at that control for the ring's edge shift per fC (vbp_ps_per_fc). It gives every device of both pumps, the pfd and lock_det a Gaussian delvtrand of 15 mV sigma from 30 fixed seeds (numpy's default generator, seeds 1 to 30, drawn for cp, cp, pfd and lock_det in that order, so seeds 1 to 10 give the pumps and pfd the offsets of the pump bench's mismatch mode).

| Run | What it holds | Figure |
|---|---|---|
| balance | pfd and both pumps at their nominal codes into held outputs at vctrl and vbp, one edge at zero error, charge from 250 ps before the edge to 450 ps after it | static phase offset = charge / nominal current |
| window | pfd and lock_det with the pumps' input devices as load, 0.8 ns cycles with one phase error each, lag and lead in turn, flags read 660 ps after the reference edge | least whole-ps lag or lead that raises early or late |

Every run starts from an operating point with the pfd's reset released and both outputs low. That state is solved once on the nominal part (from the operating point with the reset held) and seeds the operating point of every seed's run; a reset released inside each run cost a quarter of the balance run at its tolerances. The balance run fails if up or dn is above 10% of the supply before the edge. It runs at a chgtol of 10 aC, against the pump bench's 0.1 aC, which halves its cost; the nominal part runs at both, and the bench fails if either pump's balance moves by more than 0.1 ps between them (0.010 ps in the runs of commits f6399bd and 0f4547b).

The window run is staged: at each read the run pauses and the next error of that side is set two cycles ahead by alter. Each side searches from a guess, stepping away by 1, 3 and 7 ps until the flag changes, then halving the bracket, and ends on a quiet error 1 ps under a raising one. Where the flag rises once with the error this is the answer of a 1 ps sweep; a quiet error above a raising one fails the run. The nominal part searches from 76 ps and is checked against a 1 ps sweep of its answer ±4 ps in the same deck (the bench fails on any difference), and each seed searches from the nominal thresholds. ngspice registers a pulse source's next edge only at that source's own last breakpoint, so each fb pulse repeats 1 ns after its reference edge, after the pause that changes it, and the new edges are found from there.

pj_3sigma_ps is the periodic jitter of icp2's charge a cycle at each part's lock point, 3 sigma over the seeds: the loop settles where icp1's charge nets zero, a phase error of minus icp1's balance, and there icp2 delivers its own balance less icp1's, times its nominal current, times vbp_ps_per_fc. It is a bound, since the charge of the offset and the charge of the overlap largely cancel within each cycle.

## Results

Every figure below is from transistors (the schematic with wire loads), at commit a7ce796 for cp and pfd unless a row says otherwise.

### Currents at each corner's lock control

Pump bench (`signoff sim signoff/westrim.toml pump --corner C --out build/pump-C`), which finds the lock control on the oscillator's transistors, against the figures of the first pumps (README).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock control vdd − vctrl (mV), vbn (V) | 336.0, 0.278 | 379.0, 0.313 | 314.6, 0.259 (ff column: see below) |
| icp1 unit (µA), against the first pumps | 0.1845 (0.184, +0.3%) | 0.2331 (0.248, −6.0%) | 0.1519 (0.164, −7.4%) |
| icp1 at code 8 (µA) | 1.482 (1.48, +0.1%) | 1.976 (2.18, −9.4%) | 1.216 (1.32, −7.9%) |
| icp2 unit (µA) | 0.368 (0.352, +4.5%) | 0.453 (0.466, −2.8%) | 0.3034 (0.316, −4.0%) |
| icp2 at code 41 (µA) | 15.11 (14.5, +4.2%) | 18.98 (19.4, −2.1%) | 12.44 (13.0, −4.3%) |
| icp1 code 0, off legs' leakage (µA) | 0.003 | 0.099 | 0.0002 |
| up against dn at code 8 and 41, 200(dn − up)/(dn + up) (%) | 0.21, 0.13 | 5.06, 0.94 | 0.12, 0.17 |
| icp1 balance at zero phase error, from C1's own current (ps) | 4.01 | 9.59 | 14.73 |
| icp2 balance at zero phase error (ps) | 0.43 | 0.76 | 1.76 |
| bench CPU (s) | 1269.3 (with the tolerance check) | 561.7 | lock search and 128 code points, failed; then 33.7 and 416 for currents and balance |

At ff the pump bench found its lock control (314.6 mV) and then failed: the operating point of two of its 128 code points (up at code 16, dn at code 38) did not converge, and ngspice printed the previous point's currents after them, which the bench caught. The ff column is therefore from the same functions run outside the sign-off command (`build/scratch/harness.py`, `build/scratch/h_final_ff`) at that lock control, with codes 0, 1, 8, 41 and 63 only, and the loop deck's balance at three edges. A nodeset from the neighbouring code's solution makes code 16 converge in 3.5 s, against 80 s and a failure without it.

Taken at one bias the comparison differs from the README's: at tt's fit control (vbn 0.2738 V) the first pumps give 1.484 and 14.50 µA at codes 8 and 41 and these pumps 1.404 and 14.31 µA (−5.4% and −1.3%, `build/scratch/h_orig_tt` and the mismatch bench); at ff's lock control the first pumps give 1.259 and 12.44 µA and these 1.216 and 12.44 µA (−3.4% and 0%). At ss's lock control the first pumps give 2.342 and 20.90 µA (`build/scratch/h_orig_ss`) and these pumps 1.976 and 18.98 µA, −15.6% and −9.2%, so icp1 misses the step's 10% at ss when both are taken at one bias; against the README's ss figures, taken at a lock control 9 mV away, it reads −9.4%. The cause is the ring-tail mirror Nmref (40 nm), whose drain is pd: the stacked pmos diode holds pd at 0.334, 0.242 and 0.399 V at tt, ss and ff, against 0.522, 0.520 and 0.530 V with the first pumps' 60 nm diode, and the short device's current falls with its drain voltage. A cascode on Nmref cannot raise its drain above pd; keeping its drain near 0.5 V takes a short diode for Nmref's current and one more mirror into the stacked diode, which we have not built.

The lock searches of these runs settled 5 and 9 mV from the first pumps' runs (330.9 and 369.7 mV), on the same ring; the currents are compared at each run's own lock control. At ss the replica amplifier's input pair sits 33 mV off out, its drains at nb and vss, so the sink and source legs differ by 5% at code 8 there; the 20 nm pair is unchanged from the first pumps.

### Mismatch at tt

Mismatch bench (`signoff sim signoff/westrim.toml mismatch --corner tt --out build/mismatch-tt`), on the cp and pfd of commit a7ce796 and the bench of commit a39af32 (the bench's later commit changes only what it does at ss and ff).

| Figure | Value |
|---|---|
| lock control (tt fit, N = 16), vbn | 330.8 mV, 0.274 V |
| balance at zero mismatch, icp1 and icp2 (ps) | 5.12, 0.59 |
| balance, 3 sigma over ten seeds, icp1 and icp2 (ps) | 84.2, 30.2 |
| balance, seed mean, icp1 and icp2 (ps) | 8.36, 0.26 |
| lock_det's window at zero mismatch, lag and lead (ps) | 80, 76 |
| window_ps, least over the seeds (ps) | 76 |
| window_margin_ps = window − (3 sigma + 15) (ps) | −23.2 |
| periodic_jitter_pp_ps, icp2's charge at 84.2 ps through 10.54 ps/fC (ps) | 12.7 |
| CPU, bench and its ngspice runs (s) | 322.6 |

The balance at zero mismatch here (5.12 ps) is held outputs at the tt fit's lock control; the pump bench's (4.01 ps) is the loop's own C1, hold and bias at its own lock search. The bench's CPU is over its budget of 300 s by 23 s, of which about 25 s went to seed 3, whose lag threshold fell below its sweep and took the coarse sweep.

### Attempts on the spread

All at tt, ten seeds of 15 mV sigma on every device of both pumps and the pfd (and lock_det in the bench's last form). The first pumps' spread is the pump bench's (loop deck, 4 ns cycles, README); every other figure is the held-output deck of the mismatch bench as it stood at each attempt (attempt 1 with 4 ns cycles and a settling edge), run from `build/scratch` outside the sign-off command, and the final row is the sign-off bench's own run.

| Attempt | What changed | icp1, icp2 3 sigma (ps) | zero mismatch icp1, icp2 (ps) |
|---|---|---|---|
| first pumps | legs at one sixteenth of the mirror's density, near weak inversion | 161, 88 | −9.5, 0.0 |
| 1 | every current device a stack of eight 200 nm gates at one density, code switches at the drain; pfd without its delay pair, reset gates slvt (up 53 ps) | 349, 114 (seven seeds) | −17.3, −5.5 |
| 2 | stacks of four 400 nm gates; dump buffer mirror a long stack and pair at 60 nm (four devices a side); flip-flops slvt too (up 48 ps) | 189, 62 | 6.3, 0.3 |
| 3 | dump buffer pair sixteen one-fin devices a side; code switches at most 8 fins | 70, 31 | 7.6, 1.1 |
| final | dump buffer mirror at 32 unit fins, so its offset stays within 2.4 mV at every corner (ss: +11.8 mV in attempt 3, icp1 balance 32 ps at ss) | 84, 30 | 5.1, 0.6 |
| 4 | the second core: pumps at three and six units, icp1 at code 14 (8.8 µA) and icp2 at code 54 (65.6 µA), the second ring's lock bias (mismatch bench in the `make signoff` run of commit 93ebe0f) | 47.6, 24.9 | 0.47, −2.22 |

A 15 mV shift on one gate of a leg now moves its current by 4% (top gate) or 1% (others), against 59% on the first pumps' leg, and a run with mismatch on the dump buffer alone (attempt 2's pumps) gave 160 ps (icp1) and 31 ps (icp2) at 3 sigma, nearly all of attempt 2's spread. The dump buffer holds dump at out, and its offset moves tn and tp by that offset at each switching; the charge of their load, about 5 to 7 fF with the code switches' drains, goes into the output. At 10 mV of offset that is 50 to 70 aC, and icp1 at 1.4 µA turns each aC into 0.7 ps, so the spread of icp1 is out of reach in this pump without one of: a cascode between the legs and tn and tp, which takes the legs' drains off the steering nodes (about 2 fF left) at the cost of about 80 mV of headroom; a dump buffer whose offset is trimmed or chopped; or icp1 raised with the lower Kv of the second core's ring, as the plan asks (4.5 µA at code 8 divides the ps by three). The pump bench's loop deck gave the first pumps' −12.3 ps at tt with junctions (`build/scratch/h_orig_tt`), where its README figure of 0.17 ps predates the junction areas.

Attempt 4 raised icp1 six times over the first ring's, but the spread in ps fell only from 84 to 48, because the pumps at three and six units carry three and six times the switch and steering-node charge: the spread is about 0.42 fC at 3 sigma against 0.12 fC. So raising icp1 alone does not reach 15 ps, and the cascode between the legs and the steering nodes is the next attempt. lock_det's quiet window of 78 ps still holds the 47.6 ps spread with 15.4 ps to spare, so lock is declared under mismatch.

### PFD

pfd deck (`signoff sim signoff/westrim.toml pfd --corner C --out build/pfd-C`), both pumps and lock_det as load, against the first pfd at tt with junction areas (`build/pfd-tt-base`, commit 85dedf1).

| Figure | first pfd, tt | tt | ss | ff |
|---|---|---|---|---|
| reset pulse (ps) | 57.0 | 39.6 | 51.4 | 31.7 |
| up and dn at zero error (ps) | 65.4, 64.2 | 48.2, 46.9 | 64.0, 62.2 | 38.2, 37.3 |
| ref to up (ps) | 32.4 | 29.3 | 39.5 | 22.6 |
| up at 20 and 60 ps lag (ps) | 83.5, 124.2 | 66.8, 107.3 | 81.4, 122.3 | 57.4, 97.5 |
| dn at 20 and 60 ps lead (ps) | 82.3, 122.1 | 65.3, 105.2 | 79.5, 119.3 | 56.1, 95.9 |
| rst clears up | yes | yes | yes | yes (after the deck's fix) |

Up and dn grow by the phase error from zero error on (18.6 and 59.1 ps more at 20 and 60 ps of lag at tt), so there is no dead zone. Taking out the delay pair alone brought up from 65.4 to 56.7 ps; the latches' loop sets the rest, and slvt flip-flops and reset gates took it to 48.2 ps. At ss the pulse is 64 ps. The plan's 25 ps would need a reset path with fewer gates than the flip-flops' own reset inputs give.

### Balance at zero mismatch

| Pump, loop deck of the pump bench (ps) | tt | ss | ff |
|---|---|---|---|
| first pumps with junction areas, icp1 and icp2 | −12.3, −0.03 | −2.97, −0.22 | −12.8, −0.07 |
| these pumps, icp1 and icp2 | 4.01, 0.43 | 9.59, 0.76 | 14.73, 1.76 |

The first pumps' row is from `build/scratch/harness.py` on the files of commit 85dedf1 at this step's lock controls; the README's 0.17, 0.87 and 6.31 ps predate the junction areas. icp1's balance is positive at every corner and grows from tt to ff; the first pumps' was −12.3, −3.0 and −12.8 ps, so these pumps are better at tt, worse at ss and of the same size at ff. At 1.4 µA each aC of net charge is 0.7 ps, so the row's 1 ps asks for under 1.5 aC a cycle, against the 6 to 18 aC here. The dump buffer's systematic offset (−1.4, +2.4 and −1.4 mV) accounts for about −8, +14 and −8 aC of it; the rest is the steering switches' own charge and the sink's make-before-break, which we have not taken apart. The model bench, whose balance_ps the pump_balance row reads, and the loop bench were not rerun on these pumps. With icp1's balance at 9.6 and 14.7 ps at ss and ff, the loop would settle that far from zero error, which is near or over the 10 ps of the lock rows, so those rows are at risk at ss and ff until the loop bench has run, as they were at tt and ff with the first pumps' −12.3 and −12.8 ps once the junction areas went in.

### cp deck at tt

`signoff sim signoff/westrim.toml cp --corner tt --out build/cp-tt` holds vbn at 0.4 V, 126 mV above the tt lock bias, so a unit runs at 0.49 to 0.52 µA, 2.7 times its lock current, and both pumps (unit 1) drive 12 pF held at vdd − 0.5 V (out at 0.20 V, below the span) and vdd − 0.25 V (0.45 V).

| Figure | low output (0.20 V) | high output (0.45 V) |
|---|---|---|
| code 32 sink, source (µA) | 15.52, 17.72 | 14.36, 15.13 |
| code 32 mismatch (%) | 13.2 | 5.2 |
| code 63 sink, source (µA) | 30.33, 37.75 | 34.12, 30.24 |
| code 63 mismatch (%) | 21.8 | −12.1 |
| charge a cycle at zero error (fC), offset (ps) | 0.176, 11.3 | 0.107, 7.4 |
| power a pump (µW) | 48.3 | |

At this bias the stacks need more headroom than the span's ends leave them, so the sink falls at the low output and the source at the high one; at the lock bias (pump bench) up and dn agree within 0.2% at tt. We did not run this deck on the first pumps in this step, nor at ss and ff.
