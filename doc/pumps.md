# Pumps and PFD in strong inversion

## Design

We rebuilt cp with every current device as a stack of four gates of 400 nm, with unit fins per unit of current: the pmos diode that takes the reference from the ring-tail mirror (16 units), the sink diode (16), the replica legs (8 and 8), the amplifier tail (16), the dump buffer's tail (96) and every leg (2^b units for bit b). Mirror masters, replica and legs therefore run at one density, and `unit` now scales every device's fins, so icp1 (unit 1) and icp2 (unit 2) run at the same density too. At the tt lock bias a unit runs at gm/Id of about 14 /V (nmos) and 10 /V (pmos), against about 31 /V before; 9 and 5 /V at ss, 19 and 14 /V at ff. The ring-tail mirror (Nmref) and the steering switches are unchanged, so the pumps still track the ring's bias and load the pfd as before.

Each leg's code switch now sits between the steering node (tn or tp) and the leg's stack, so an off stack holds its inner nodes at the rail; with the switch at the source the off stacks' nodes floated and every operating point needed gmin stepping with singular-matrix warnings. A code switch takes at most 8 fins, since its drain loads tn or tp.

The dump buffer holds the dump node at out while the legs are steered away from the output. Its offset moves tn and tp by that offset at each switching, and the charge of their load then goes into the output, the largest term of the pumps' spread under mismatch. We split its input pair into sixteen one-fin devices a side at 60 nm and made its mirror a stack of four 200 nm gates at 32 unit fins, whose gate sits near out at every corner. Its systematic offset is -1.4, +2.4 and -1.4 mV at the tt, ss and ff lock controls (against -6.5, +11.8 and -1.1 mV with the 40 nm mirror and 20 nm pair).

In standby (en low) pd goes to vdd and nb to vss, so every stack is off, and its inner nodes, the leg drains, the replica leg and the dump buffer sat between off devices only. At ff, -40 C their leakage was too small to set them and the standby operating point failed ("trouble with node xcp1.enb", NaN on every node), while tt and ss converged. We tie them in standby with one-fin sram devices, closed only while en is low: the pmos stacks' inner nodes and the source legs' drains to vdd, the sink legs' drains to vss, the replica leg split at Nmrwn (its gate now en instead of vdd) with the rep half to vdd and the rsn half to vss, and the amplifier's source node and the buffer's gate node to vss. dump, tn and tp then rest mid-rail between the matched code switches, so both steering switches on out keep their gates reverse-biased. In run mode the ties are off and the currents at codes 8 and 41 move by under 0.01% at ff and ss.

| Standby leak into out, pA (cp alone, en low, vbn 0) | out 0.35 V before | after | out 0.45 V before | after |
|---|---|---|---|---|
| tt, 25 C, 0.700 V | -2.8 | -1.5 | -6.2 | -4.8 |
| ss, 125 C, 0.665 V | -35 | +47 | -355 | +482 |
| ff, -40 C, 0.735 V | no operating point | -2.7 | no operating point | -6.5 |

Figures of a few pA lie near the solver's current tolerance (abstol 1 pA). At ss, 125 C the pump's leak into out grows in size because dump now rests 30 to 40 mV above out, and the dn steering switch's gate is then less reverse-biased. In standby the hold block's follower carries that current and C1 stays isolated: the hold droop over 20 us at ss is 0.04555 mV before and after.

The ties do not yet clear the model bench's hold droop run at ff: cp and bias_gen in one deck still fail their standby operating point at ff, -40 C, even with no node shared but vdd, vctrl and ground, while each block alone converges only through dynamic gmin stepping. A tie on ra, the nmos stacks' inner nodes, dump to out and ot to vss did not clear it either, nor did they remove the gmin stepping from cp alone, so the remaining cause is open.

The pfd's reset now takes the and of both outputs straight to its or with rst, without the delay pair, and both flip-flops and the reset gates are slvt. The loop through the latches alone holds up and dn on for long enough that both pumps' switches turn fully on.

| Port | Change |
|---|---|
| cp: up, upb, dn, dnb, c0 to c5, vbn, out, en, vdd, vss, parameter unit | none |
| pfd: ref, fb, rst, up, upb, dn, dnb, vdd, vss | none |

## Mismatch bench

`benches/mismatch.py` runs at the tt lock control of N = 16 from the tt loop fit (`model/fits/tt.json`), since a lock search costs more than the bench's budget. It gives every device of both pumps, the pfd and lock_det a Gaussian delvtrand of 15 mV sigma from ten fixed seeds (numpy's default generator, seeds 1 to 10, drawn for cp, cp, pfd and lock_det in that order, so a seed gives the pumps and pfd the same offsets as the pump bench's mismatch mode).

| Run | What it holds | Figure |
|---|---|---|
| balance | pfd and both pumps at their nominal codes into held outputs at vctrl and vbp, one edge at zero error from the transient's own operating point, charge over 1 ns centred on the edge | static phase offset = charge / nominal current |
| window | pfd and lock_det with the pumps' input devices as load, 0.8 ns cycles with one phase error each, flags read 100 ps before the next reference edge | smallest swept lag or lead that raises early or late |

The window sweep runs once coarse (12 ps steps) and once fine (4 ps) at zero mismatch, then 4 ps steps around the nominal threshold for each seed, with a coarse sweep first where a seed's threshold falls outside. window_ps is the least over the seeds of the smaller side, on a 4 ps grid. periodic_jitter_pp_ps is icp2's charge at the 3 sigma offset (icp2's nominal current times balance_3sigma_ps, the worse pump's, since the loop settles where icp1's charge nets zero) times Kp / (gm_b f) of the tt fit at N = 16, 10.54 ps/fC; it is a bound, since the charge of the offset and the charge of the overlap largely cancel within each cycle.

## Results
