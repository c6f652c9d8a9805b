# Second analog core

The second core keeps the pins, the loop architecture and every block's ports, and changes delay_cell, ring, bias_gen, cp and pfd. It answers design review W1 to W5: the first core's bands moved its tuning curve by 30 to 40% while the control span covered 1 to 8 GHz, so Kv was 17.5 to 51 GHz/V and the replica amplifier's noise set the jitter; its pump legs ran in weak inversion; and the span's ends stopped the ring at ss and −40 °C and missed 2.5 GHz at ff, 125 °C and 0.665 V.

The second core is in `spice/` since commit 1821439, with junction areas on every device, the stacked pumps at three and six units and the pump codes chosen from its own fits (commit 2d0f992). Its ring and bias generator meet every oscillator row at the three corners and the four crossings, and its loop meets bandwidth, phase margin, relock, jitter and both monitor rows at tt, ss and ff in the model, and settles within 10 ps on transistors (section "In the loop"). The development steps are kept in the project's history: the ring and bias at commit 562fadf, the stacked pumps and the mismatch bench at commit e003beb (`doc/pumps.md`), and the first loop trial at commits 8cbb4ef and f147458. Junction areas alone (commit 28e6d8a) and the stacked pumps alone on the first ring each broke a met row (`doc/failures.md`), so the ring, pumps and junction areas landed in one step.

## Ring and bias

### Where the frequency comes from

In the first core the symmetric load's conductance was the only load, G_sym ≈ 2k·(vdd − vctrl − Vt), so f followed the overdrive and Kv/f = 1/(vdd − vctrl − Vt), about 8 /V at the tt lock point.

The second cell has a fixed load conductance G_f beside the symmetric load on each output, a 900 Ω resistor from vdd to the output. The cell's frequency is then

f ≈ (G_sym(vctrl) + G_f) / (c·C), Kv ≈ (dG_sym/dvctrl) / (c·C), so Kv/f = (dG_sym/dvctrl) / (G_sym + G_f).

G_f is about twice G_sym at mid-span, so Kv/f falls to 1.8 to 2.9 /V over the corners. The capacitor bands change C and so scale f and Kv together, which keeps Kv/f the same in every band. The resistor sees only the swing, which C1 holds, so pushing stays small (0.018 to 0.051 %/%).

The replica side in bias_gen carries the same resistor, so the replica amplifier still sets vbn until the replica's low level sits at vctrl, and the cell's swing still ends at vctrl. A share of tail current added beside the mirrored tail would be undone by the replica loop, which would lower vbn until the total current again gave a swing to vctrl and leave f(vctrl) as it was. The resistor is outside that correction. We kept the plan's resistor: a pmos load held on by a fixed gate voltage would also sit outside the replica's correction, but its conductance follows vdd − Vt, which would bring pushing near 1.5 %/%.

### Delay cell

| Device | Size | Reason |
|---|---|---|
| input pair | 88 fins slvt, 40 nm | gain above 1.5 at the slow end of the span with R and C at −20% |
| tail | 128 fins slvt, 40 nm | fast-end current at ss with vbn inside the amplifier's range |
| symmetric loads | 4 × 16 fins slvt, 40 nm | about a third of the load conductance at mid-span |
| fixed loads | 900 Ω to vdd on each output | Kv/f near 2.3 /V at tt |
| fixed capacitor | 42 fF on each output | band 0's fast end over 4.0 GHz at ss, band 7's slow end under 2.5 GHz at ff |
| band capacitors | 16, 32 and 64 fF, switches of 12, 24 and 48 fins | band 7's capacitance about 2.9 times band 0's, adjacent bands 11 to 25% apart |
| plate ties | 250, 125 and 62 kΩ from each plate to its pair's midpoint, fed from vdd by a one-fin sram pmos gated by the band bit | an off plate held at vdd; each resistor a hundred times its capacitor's reactance at 4 GHz |

A cell draws about 0.6 mA at the tt lock point, 1.6 times the first core's, because the resistor carries two thirds of the current. We scaled the whole cell (devices, resistor and capacitors) down together until the ring and bias fitted the 3.0 mW budget at tt.

### Band plates

An off band switch used to leave its capacitor's bottom plate on the switch's junction alone. The plate started at 0 V after every start, band change and wake and was pumped up by the output's swing through the off switch, so the ring slowed for hundreds of ns (design review Y3). Each plate now meets vdd through a resistor a hundred times its capacitor's reactance at 4 GHz, and each pair's two resistors meet at a node fed by a one-fin sram pmos whose gate is the band bit, so the ties conduct only while the band is off and an on band draws nothing through them. The midpoint sits at the differential swing's null. The resistors set the plates' DC level with a time constant of RC, 4 ns at tt and about 7 ns at ss with R and C at +20%, and add about 1/R of conductance to each output, 2.5% of the fixed load's, so band 0 runs about 1.2% faster at a given control.

We tried long-gate ties first (one sram fin, 0.4 to 1.5 µm of gate, 68 to 255 kΩ at tt). Once such a tie conducts, the plate sees the gate's own capacitance through the channel, which slowed band 0 by 1.2% over 40 ns as the plates rose, at 236 ppm a ns over the first 50 ns (the vco bench's deck at ss, band 7 to band 0 at 410 mV, in a scratch run; transistors). A resistor has no such capacitance in this pre-layout schematic; its drawn parasitic is not modelled.

The vco bench measures the drift (`drift_ppm_per_ns`). The ring runs in band 7, so every plate sits at 0 V through its switch, and steps to band 0 at 1 ns with vctrl held at the control that gives 4.0 GHz in band 0, or at the span's slow end where band 0 starts above 4.0 GHz. The period's slope is fitted over 50 ns after a 60 ns settle, on edges interpolated by a cubic, since linear interpolation at a 5 ps step leaves a false slope of a few hundredths of a ppm a ns. `signoff sim signoff/westrim.toml vco --corner C` on commit a0f1485, transistors:

| Figure | tt | ss | ff | ss, plates floating |
|---|---|---|---|---|
| drift (ppm a ns, project row at most 0.1) | 0.0005 | 0.0087 | 0.0006 | 0.898 |
| band 0 frequency in the drift run (GHz) | 4.279 | 4.002 | 6.184 | 3.991 |
| vco_low (GHz) | 1.4129 | 1.0631 | 2.1153 | |
| vco_high (GHz) | 6.5207 | 4.5858 | 9.7296 | |
| band overlap (%) | 22.16 | 14.52 | 26.47 | |
| pushing (%/%) | 0.0220 | 0.0483 | 0.0179 | |
| Kv at 4.0 GHz (GHz/V) | 9.284 | 6.938 | 11.416 | |
| div_errors | 0 | 0 | 0 | |
| bench CPU (s) | 310 | 347 | 459 | |

The floating column is the same bench on a copy of that commit with the plate ties taken out. Fitted at other settles from the same two ss runs, the tied ring's drift falls with the ties' time constant, 22.4, 1.66, 0.129 and 0.038 ppm a ns (speeding up) after 0, 20, 40 and 50 ns, while the floating plates give 42.8, 5.69, 2.02 and 1.32 ppm a ns (slowing down). The 60 ns settle therefore lets the ties finish and still fails floating plates by a factor of nine.

The ties also give the ring a memory of about one tie time constant. A step on vbp moves the outputs' common mode, an off plate follows it through its capacitor and then returns to vdd through its tie, and the switch's junction capacitance follows the plate. The model bench's step fit takes this into the proportional gain: at ss Kp at N = 16 rises from 1.89 to 2.78 GHz/V (N = 10 and 14: +18% and +17%) while Kv falls 1.7%, so the least phase margin at ss rises from 52.50 to 62.22 degrees, the least bandwidth from 5.48 to 6.73 MHz, and the trimmed jitter falls from 2.91 to 2.55 ps (`signoff sim signoff/westrim.toml model --corner ss` on a copy of commit c0b4175 and on commit 3077049, model with transistor fits). At tt and ff bandwidth, margin, jitter and relock move by under 3% from the CI run of commit 7211a40, whose ss figures the copy of c0b4175 repeats exactly (jitter 2.28 and 1.59 ps, least margin 59.59 and 52.23 degrees on commit 3077049); trim_optimum rises from 0.70 to 2.21% at tt and from 0 to 1.44% at ss (limit 10). The loop bench at ss settles to 1.666 ps with 2.64% agreement on commit 3077049.

### Span and clamp

The span stays 0.25 to 0.45 V of vdd − vctrl, the vco bench's span. The cell's gain, measured by the clamp bench on a cell driven about the ring's own balanced common mode, stays above 1.5 over the whole span and at the clamp point at every corner and crossing (table below). The slow end is the lower one, because G_f holds the load conductance while the pair's current falls. A ring that stops at the slow end restarts by itself, since the PFD then sees no fb edge and pumps towards the fast end.

The fast end gets a clamp. A two-stage comparator compares vctrl with 0.25·vdd from a 300 kΩ divider and, once vctrl falls below it, lifts the gate of an 8-fin nmos from vdd into vctrl to vdd. The clamp point is therefore 0.72 to 0.74 vdd (480 to 545 mV), 30 to 95 mV past the span's end. Inside the span the comparator holds that gate at vss with the source at vctrl, so the device's leakage into vctrl is a few pA. The plan's threshold-biased follower could not give both: its leakage falls by only one decade for each 80 mV at 125 °C, so a follower with a few pA at mid-span would still carry only about a nA at the clamp point and could not hold the pumps. Pulled to vss through 1 kΩ (about 0.15 to 0.2 mA, far above any pump current), vctrl stays within 45 mV of the clamp point and the ring runs in bands 0 and 7 at every corner and crossing.

### Replica amplifier

The amplifier's tail is now a 128-fin pmos mirrored at 64 times a 2-fin diode that a 40 kΩ resistor loads, about 0.6 mA at tt. It does not depend on vbn, so the amplifier pulls vbn up from the zero-current state with no start-up device, and the clamp's comparator takes its current from the same diode. The pair is 128 fins at minimum length, near weak inversion for gm, and the mirror 64 fins at 80 nm so that its diode sits at the ring's vbn and the output has no systematic offset. The replica side is a full-size copy of one side of a cell with its resistor, since its tail's noise referred to vctrl falls with the square root of its size. In trial runs at ss and 0.35 V a half-size replica gave 8.5 nV/√Hz against 6.4 for the full one. 0.5 pF on vbn is the replica loop's dominant pole: in trial runs a 10 mV step on vctrl overshot by 6% at ff, against 54% with the first core's 50 fF.

The vbp buffer is an eighth of a cell side with both loads diode-connected and its resistor, so vbp sits at vctrl, and 0.5 pF from vbp to vdd holds vdd − vbp against ripple above the buffer's bandwidth.

## Measured figures

Every figure here is from transistors (schematic with junction areas and wire loads) at commit 9ec8c3f, the final ring and bias, unless another is named. Later commits change only comments, benches and this note. Device-model defaults stand in for the kit's empty junction and noise sections.

### Oscillator

`signoff sim signoff/westrim.toml vco --corner C --out build/vco-C`. Each band's frequency at the slow end (vdd − vctrl = 0.25 V) and the fast end (0.45 V), in GHz:

| Band | tt slow | tt fast | ss slow | ss fast | ff slow | ff fast |
|---|---|---|---|---|---|---|
| 0 | 4.207 | 6.450 | 3.203 | 4.550 | 6.070 | 9.610 |
| 1 | 3.351 | 5.297 | 2.560 | 3.730 | 4.883 | 7.993 |
| 2 | 2.748 | 4.401 | 2.097 | 3.084 | 4.034 | 6.712 |
| 3 | 2.322 | 3.740 | 1.767 | 2.606 | 3.431 | 5.757 |
| 4 | 2.000 | 3.226 | 1.517 | 2.238 | 2.966 | 5.000 |
| 5 | 1.759 | 2.839 | 1.330 | 1.961 | 2.619 | 4.426 |
| 6 | 1.566 | 2.529 | 1.182 | 1.740 | 2.339 | 3.960 |
| 7 | 1.413 | 2.280 | 1.063 | 1.565 | 2.115 | 3.585 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vco_low, band 7's slow end (GHz, at most 2.5) | 1.413 | 1.063 | 2.115 |
| vco_high, band 0's fast end (GHz, at least 4.0) | 6.450 | 4.550 | 9.610 |
| band overlap (%, at least 5) | 22.95 | 15.22 | 27.34 |
| band and vdd − vctrl at 4.0 GHz (mV) | 1, 327 | 0, 371 | 4, 370 |
| Kv at 4.0 GHz (GHz/V, at most 12) | 9.420 | 7.039 | 11.489 |
| pushing, worse of DC and 100 MHz (%/%, at most 0.3) | 0.0229 | 0.0511 | 0.0178 |
| pushing at 100 MHz, 4.0 GHz (%/%) | 0.0109 | 0.0328 | 0.0178 |
| div_errors | 0 | 0 | 0 |
| ring and bias power at 4.0 GHz (mW, budget 3.0 at tt) | 1.979 | 1.958 | 3.214 |
| wake from the zero-current state (ns) | 6.36 | 7.73 | 4.33 |
| bench CPU (s) | 665 | 800 | 984 |

Kv spreads 1.63 to 1 over the corners (limit 2 to 1). The bench's CPU is over its 8 minutes a corner. The band sweep takes 520 to 670 s of it, because each of the 16 runs carries div58 at a 4 ps step (3 ps at ff), which the models need.

### Clamp and gain

`signoff sim signoff/westrim.toml clamp --corner tt --out build/clamp-tt`, and `python3 benches/crossings.py --bench clamp` for ss, ff and the crossings (runs under build/crossings/RUN/clamp). The clamp point is where the clamp sources 1 µA into vctrl. Its leakage is the current of the clamp's own terminals on vctrl (positive into vctrl). The gain is the cell's differential DC gain about the ring's balanced common mode. The pulled runs hold vctrl through 1 kΩ to vss.

| Run | clamp point (mV) | clamp leakage at 0.35 V, at 0.45 V (pA) | gain at 0.25 V, 0.45 V, clamp | held vdd − vctrl (mV) | band 0, band 7 held at the clamp (GHz) |
|---|---|---|---|---|---|
| tt | 515 | -2.7, 0.4 | 2.57, 3.02, 2.97 | 523 | 7.34, 2.64 |
| ss | 485 | 3.0, 120.8 | 1.96, 2.39, 2.41 | 524 | 4.83, 1.66 |
| ff | 540 | -6.5, -1.4 | 3.02, 3.68, 3.32 | 543 | 11.82, 4.59 |
| ss, −40 °C | 490 | -1.1, 0.3 | 2.97, 3.63, 3.54 | 517 | 5.23, 1.78 |
| ff, 125 °C, 0.665 V | 485 | 6.1, 253.6 | 1.96, 2.37, 2.38 | 499 | 9.76, 3.79 |
| ss, R and C −20% | 480 | 3.8, 175.0 | 1.69, 2.04, 2.05 | 524 | 7.85, 2.96 |
| ff, R and C +20% | 545 | -6.7, -1.5 | 3.55, 4.28, 3.70 | 546 | 7.68, 2.72 |

The whole bias generator draws 20 to 150 pA from vctrl at mid-span, nearly all of it the amplifier pair's gate current (the kit's cards enable the gate current model). At icp1 of 4 µA and a 4 ns reference period, 150 pA is 0.15 ps of static phase offset, and the clamp's own 0.25 nA at the hot fast end is 0.25 ps.

### Amplifier noise and headroom

`signoff sim signoff/westrim.toml bias_noise --corner C --out build/noise-C`: .noise of vbn referred to vctrl with the parked ring as load, default solver.

| Run | vdd − vctrl (V) | white (nV/√Hz) | flicker corner (kHz) | at 10 kHz (nV/√Hz) | vbp white (nV/√Hz) | tail's vdd − source (mV) | replica − vctrl (mV) | vbp − vctrl (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.25 | 5.88 | 141 | 22.9 | 14.2 | 38 | 0.09 | 0.08 |
| tt | 0.30 | 5.08 | 224 | 24.7 | 12.6 | 67 | -0.11 | -0.08 |
| tt | 0.35 | 4.60 | 333 | 27.1 | 11.5 | 102 | -0.03 | -0.03 |
| tt | 0.40 | 4.28 | 456 | 29.5 | 10.5 | 142 | 0.49 | 0.35 |
| tt | 0.45 | 4.00 | 529 | 29.7 | 8.9 | 184 | 2.17 | 1.64 |
| ss | 0.25 | 7.32 | 147 | 29.1 | 16.4 | 71 | -0.48 | -0.37 |
| ss | 0.30 | 6.78 | 214 | 32.2 | 15.6 | 103 | -0.48 | -0.36 |
| ss | 0.35 | 6.40 | 281 | 34.7 | 14.5 | 138 | 0.04 | 0.05 |
| ss | 0.40 | 6.19 | 316 | 35.6 | 12.7 | 175 | 2.33 | 1.86 |
| ss | 0.45 | 7.30 | 282 | 39.7 | 9.8 | 205 | 13.93 | 11.56 |
| ff | 0.25 | 5.08 | 123 | 18.5 | 12.7 | 20 | 0.33 | 0.27 |
| ff | 0.30 | 3.98 | 204 | 18.5 | 10.3 | 45 | 0.02 | 0.01 |
| ff | 0.35 | 3.41 | 330 | 20.0 | 8.9 | 78 | -0.04 | -0.03 |
| ff | 0.40 | 3.11 | 505 | 22.6 | 8.0 | 118 | 0.22 | 0.15 |
| ff | 0.45 | 2.91 | 704 | 25.0 | 7.3 | 162 | 0.87 | 0.60 |
| ss, −40 °C | 0.25 | 6.25 | 206 | 29.1 | 14.3 | 22 | 0.41 | 0.34 |
| ss, −40 °C | 0.30 | 4.99 | 330 | 29.3 | 12.3 | 48 | 0.18 | 0.14 |
| ss, −40 °C | 0.35 | 4.34 | 496 | 31.2 | 10.8 | 82 | 0.20 | 0.15 |
| ss, −40 °C | 0.40 | 3.96 | 684 | 33.5 | 9.8 | 122 | 0.64 | 0.46 |
| ss, −40 °C | 0.45 | 3.61 | 759 | 32.2 | 8.0 | 166 | 2.32 | 1.74 |

At the lock points (vco bench: 327 mV at tt, 371 mV at ss) the density referred to vctrl is about 4.8 nV/√Hz white with a flicker corner near 280 kHz at tt, and 6.3 nV/√Hz with a corner near 300 kHz at ss, against the first core's 8.1 nV/√Hz and 420 kHz at tt. The flicker figures use the device model's default coefficients. Through a second-order loop at fn = 3.3 MHz and ζ = 1 (a hand estimate, not the project's budget), the ss lock point's density at Kv = 7.0 GHz/V gives about 0.87 ps for the amplifier and replica, and the vbp node's whole noise at Kp = 0.387·Kv gives at most 0.74 ps (kick bench: Kp/Kv is 0.381 at ss). With the plan's 0.5 ps for the pumps and 0.3 ps for the hold, the control path comes to about 1.3 ps against 2.0 ps. The model bench's budget is to be run when the pumps are redone.

The amplifier's tail has under 0.1 V at the slow end of the span at every corner, and at mid-span at ff and at ss, −40 °C (review finding X4). It still regulates there, with the replica within 0.5 mV of vctrl, but at a lower gm. At the hot fast end the replica's own tail runs out of headroom and the replica misses vctrl by up to 14 mV at ss (30 mV at ss with R and C −20%).

### Kick

`signoff sim signoff/westrim.toml kick --corner C --out build/kick-C` (not run at the crossings):

| Figure | tt | ss | ff |
|---|---|---|---|
| band and vdd − vctrl at 4.0 GHz (mV) | 1, 327.5 | 0, 375.6 | 4, 370.6 |
| Kv (GHz/V) | 9.457 | 7.106 | 11.496 |
| Kp (GHz/V) | 3.659 | 2.710 | 4.528 |
| Kp/Kv | 0.387 | 0.381 | 0.394 |
| gm_b (mS) | 0.334 | 0.308 | 0.546 |
| phase per charge on vbp (ps/fC) | 2.74 | 2.18 | 2.08 |
| bias pole (MHz) | 97.0 | 74.9 | 184.9 |

The bias pole stays above 50 MHz, five times the loop's planned unity gain, at every corner.

### Crossings

`python3 benches/crossings.py --bench vco --run RUN` runs the whole vco bench at each crossing (every band at both span ends, with div58). Runs under build/crossings/RUN/vco.

| Figure | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R and C −20% | ff, R and C +20% |
|---|---|---|---|---|
| band 0 slow, fast (GHz) | 2.990, 4.654 | 6.446, 9.326 | 5.951, 7.641 | 3.118, 5.843 |
| band 1 slow, fast (GHz) | 2.349, 3.767 | 5.286, 7.862 | 4.935, 6.447 | 2.430, 4.727 |
| band 2 slow, fast (GHz) | 1.908, 3.093 | 4.417, 6.664 | 4.139, 5.446 | 1.972, 3.891 |
| band 3 slow, fast (GHz) | 1.601, 2.606 | 3.780, 5.745 | 3.543, 4.675 | 1.656, 3.289 |
| band 4 slow, fast (GHz) | 1.373, 2.235 | 3.280, 5.004 | 3.068, 4.051 | 1.421, 2.830 |
| band 5 slow, fast (GHz) | 1.203, 1.958 | 2.902, 4.437 | 2.711, 3.576 | 1.247, 2.486 |
| band 6 slow, fast (GHz) | 1.068, 1.739 | 2.596, 3.972 | 2.418, 3.189 | 1.109, 2.212 |
| band 7 slow, fast (GHz) | 0.961, 1.565 | 2.349, 3.598 | 2.183, 2.879 | 0.999, 1.994 |
| vco_low (GHz, at most 2.5) | 0.961 | 2.349 | 2.183 | 0.999 |
| vco_high (GHz, at least 4.0) | 4.654 | 9.326 | 7.641 | 5.843 |
| band overlap (%, at least 5) | 23.01 | 19.79 | 8.00 | 41.01 |
| band and vdd − vctrl at 4.0 GHz (mV) | 0, 386 | 4, 341 | 3, 329 | 0, 334 |
| Kv at 4.0 GHz (GHz/V) | 9.520 | 8.594 | 6.116 | 13.495 |
| pushing (%/%) | 0.0522 | 0.0551 | 0.0625 | 0.0187 |
| div_errors | 0 | 0 | 0 | 0 |
| ring and bias power at 4.0 GHz (mW) | 1.987 | 2.688 | 2.177 | 1.992 |
| bench CPU (s) | 834 | 697 | 536 | 1330 |

## Review findings on the ring and bias

The review of this plan (findings X1 to X9) was answered as follows. X2, X6 and X8 belong to the pumps, the PFD and the loop; their answers are in `doc/design_review.rst` and the section "In the loop" below.

| ID | Failing case as stated | What we did | Run that shows it |
|---|---|---|---|
| X1 | A threshold-biased follower leaks 9 to 100 nA per fin in the span's fast half at 125 °C, or holds only far past the span | Comparator-driven clamp whose device's gate sits at vss inside the span; it holds vctrl within 45 mV of its point against about 0.2 mA | clamp bench at every corner and crossing: 1 to 7 pA at mid-span, 0.25 nA at most at the fast end (0.25 ps of offset at icp1 = 4 µA) |
| X2 | Bandwidth outside 5 to 20 MHz at the trim ends over corners | Not in this step. Kv is measured for the pump redesign: 7.0 to 11.5 GHz/V at the corners, up to 13.5 at ff with R and C +20% | vco bench at corners and crossings |
| X3 | Overlap 0.1% at ss, 125 °C, 0.665 V, R and C −20% with a capacitor ratio of 3.2 | Frequency ratio of band 0 to band 7 about 3.0 over a span of 0.25 to 0.45 V rather than 0.42 V, band-0 step 21 to 26% | vco bench at ss with R and C −20%: 8.00% overlap |
| X4 | The amplifier's new tail has no headroom at one end of the span at 0.665 V | Confirmed, not fixed: the tail's vdd − source is 38, 102, 184 mV at tt; 71, 138, 205 mV at ss; 20, 78, 162 mV at ff; 22, 82, 166 mV at ss, −40 °C (0.25, 0.35 and 0.45 V); the replica tracks vctrl within 0.5 mV at the slow end in triode, and misses by 14 mV at the fast end at ss (30 mV with R and C −20% in a trial run) | bias_noise bench at tt, ss, ff and ss, −40 °C; a complementary input pair is the fix, listed in signoff/pending |
| X5 | Kv at 4.0 GHz over 12 GHz/V and spread over 2:1, worst at ff with R and C +20% | At the corners Kv is 7.0 to 11.5 GHz/V (1.63:1). At ff with R and C +20% it is 13.5 GHz/V, and over corners and crossings it spreads 6.1 to 13.5 GHz/V (2.2:1). Not fixed: the resistor's spread does not follow the load devices. The review's MOS load at a vdd-referenced bias is the next change, listed in signoff/pending | vco bench at corners and crossings |
| X6 | Pumps from vbn follow the tail current and jump where the tail leaves saturation | Not in this step (pumps). vbn at the fast end is 0.34 to 0.39 V in trial operating points | |
| X7 | Slow-end gain 1.51 at ss, 125 °C, R and C −20%, against 1.41 needed | Pair of 88 fins at 40 nm for gm at the hot slow end, 1.5 required at both ends and at the clamp point; least gain 1.69, at that crossing's slow end | clamp bench at every corner and crossing |
| X8 | Periodic jitter of a static offset understated, ten seeds too few for 3σ | Not in this step (pumps, mismatch bench) | |
| X9 | The replica balances at zero current at vdd − vctrl = 0 | Not changed. The hold presets vctrl to mid-span before band search and keeps it through standby, and the amplifier's tail comes from a fixed reference, so vbn rises as soon as vctrl is inside the span. A slow-side clamp was not added | vco bench wake run from the zero-current state: 4.3 to 7.7 ns |

## Pumps and PFD

Every current device of cp is a stack of four 400 nm gates at one density, so mirror masters, replica and legs run in strong inversion (gm/Id about 14 /V for the nmos and 10 /V for the pmos at the tt lock bias, against about 31 /V before). Each code switch sits at the drain of its leg's stack, and the dump buffer has a split pair and a long mirror. The PFD's reset loses its delay pair, and its flip-flops and reset gates are slvt, which takes up and dn at zero error from 65 to 48 ps at tt. `doc/pumps.md` gives the design, its figures on the first ring and the three recorded attempts on the spread.

icp1 rises with the lower Kv so that fn and damping stay where they are: ωn² = Icp1·Kv/(N·C1) with Kv in Hz/V, so with Kv 3.4 times lower at tt (9.42 against 32 GHz/V) icp1 rises about threefold. The pumps take three and six units (icp1, icp2) for that, and R = (Icp2/Icp1)·(Kp/Kv)/gm_b keeps its value with Kp/Kv of 0.387 and gm_b of 0.334 mS at tt.

### First loop trial

We joined the ring, the stacked pumps at three and six units and the junction areas (commit 8cbb4ef) and ran the model bench at each corner (`signoff sim signoff/westrim.toml model --corner C`, outside the sign-off run). This is the first recorded attempt at the loop rows on the second core.

| Figure | tt | ss | ff |
|---|---|---|---|
| Kv at N = 16 (GHz/V), band | 9.46, 1 | 7.11, 0 | not reached |
| Kp/Kv at N = 16 | 0.400 | 0.267 | not reached |
| icp1 unit at three units (µA) | 0.630 | 0.663 | not reached |
| icp1 and icp2 balance at zero mismatch (ps) | 1.31, −0.99 | 2.81, −1.30 | 0.73, −0.36 |
| bandwidth at N = 16, ICP2_MIN to ICP2_MAX (MHz) | 5.70 to 11.58 | 3.74 to 5.73 | not reached |
| least phase margin at N = 16 (deg) | 61.8 | 43.6 | not reached |

At ss the bandwidth is under 5 MHz and the margin under 50 degrees at ICP2_MIN (27), which is design review X2. With the tt and ss fits, `model/select_codes.py` finds icp1 codes 28, 28, 30 and 14 (N = 10, 12, 14, 16) and an icp2 window of 47 to 63, so a narrower trim range would hold both. At ff the bench stopped at its hold droop run, whose operating point with the stacked pump in standby does not converge at −40 °C (cp alone with en low and vbn at 0 fails at ff and converges at tt and ss). Standby ties on the pump's floating nodes (commit 6062774) make the pump alone converge at ff, but the hold droop run with the new bias generator still does not, so the ff column of this trial is open.

## In the loop

We landed the ring, bias generator, stacked pumps and junction areas together (commit 1821439), fitted the loop model at tt, ss and ff (`signoff sim signoff/westrim.toml model --corner C`, runs at commit 1821439's files, fits in `model/fits`), and let `model/select_codes.py` choose the pump codes from the three fits (commit 2d0f992): icp1 22, 20, 19 and 14 at N = 10, 12, 14 and 16, and an ICP2 window of 47 to 63 with the nominal code 54. This is the second recorded attempt at the loop rows on the second core. The narrower window answers design review X2: at ss the proportional path is weaker (Kp/Kv 0.27 against 0.40 at tt and ff), and the window starts where bandwidth and margin hold there with the selector's guard of 5.5 MHz and 52 degrees.

Model bench (`signoff sim signoff/westrim.toml model --corner C` on commit b79b39c, fitted model from transistor runs):

| Figure | tt | ss | ff |
|---|---|---|---|
| band and Kv at N = 16 (GHz/V) | 1, 9.46 | 0, 7.11 | 4, 11.50 |
| Kv at N = 10 (GHz/V) | 6.17 | 4.98 | 6.79 |
| Kp/Kv at N = 16 | 0.400 | 0.267 | 0.401 |
| icp1 and icp2 current a code at N = 16 (µA) | 0.630, 1.212 | 0.653, 1.040 | 0.963, 1.888 |
| bandwidth, least and most of 12 values (MHz, 5 to 20) | 9.37, 13.81 | 5.48, 9.28 | 11.88, 15.73 |
| phase margin, least of 12 values (deg, at least 50) | 59.22 | 52.50 | 52.23 |
| relock, worst of N = 10 to 16 (ns, at most 1000) | 380 | 540 | 324 |
| balance at zero mismatch, icp1 and icp2 (ps) | 0.31, −1.75 | 1.69, 0.83 | 0.00, −0.52 |
| hold droop over 20 µs of standby (mV) | 0.125 | 0.046 | 0.187 |
| jitter at the trimmed code (ps rms, estimate from device noise) | 2.22 | 2.93 | 1.58 |
| control-path share at the nominal code (ps rms) | 1.31 | 1.56 | 1.05 |
| trimmed jitter, every flicker part ten times larger (ps rms) | 2.37 | 3.18 | 1.71 |
| trim excess over the least of the sweep (%) | 0.70 | 0.77 | 0.00 |
| monitor error at 3 and 8 ps (%) | 4.38, 4.72 | 8.08, 5.68 | 5.33, 4.25 |
| bench CPU (s) | 1582 | 1415 | 2015 |

Loop bench (the CI run of commit 7211a40; settling run with a Verilog-A oscillator whose output is the divided feedback edge and every other loop block on transistors, lock_det left out with its input loads kept, for the fitted loop's own settling time to 0.5% of the step and 20 compared cycles; ten-cycle run on the loop-alone transistor core):

| Figure | tt | ss | ff |
|---|---|---|---|
| final error, last 20 cycles (ps, at most 10) | 3.384 | 1.332 | 3.191 |
| count and sign errors | 0, 0 | 0, 0 | 0, 0 |
| agreement of model and ten-cycle run (%, at most 20) | 7.32 | 6.38 | 6.59 |
| vctrl at the settled lock (V) | 0.372 | 0.295 | 0.364 |
| fitted bandwidth and margin at the nominal codes (MHz, deg) | 10.54, 69.25 | 5.84, 57.41 | 13.18, 62.35 |
| CPU of fit, settling run and ten-cycle run (s) | 119, 486, 1351 | 116, 554, 877 | 152, 318, 1739 |

The run of commit 93ebe0f, on the earlier settling deck (the oscillator's 4 GHz outputs through XSPICE dividers, lock_det on transistors, 10/ωn and 20 cycles), gave final errors of 3.237, 1.472 and 3.017 ps and agreement of 6.97, 5.67 and 4.88% for 2473, 2936 and 1982 CPU s of settling run.

Every row that the first core met is met again, and the project rows `kv_4g`, `control_noise`, `jitter_tt_ff` and `jitter_ss_margin` are now met. The jitter at ss fell from 4.91 to 2.93 ps, mostly because the replica amplifier's share fell with Kv (5.09 to 1.29 ps at ss). The ring is now the largest share at every corner. `pump_balance` (1 ps at zero mismatch) misses at tt and ss by icp2 and icp1, and `pump_balance_spread` misses (section "Mismatch"); both stand in `signoff/pending`. X6, a pump reference that does not follow the tail current, is not built; the narrower window holds the rows at the three corners without it.

### Pump start in the wake and the ten-cycle run

The pumps' bias (pd and nb of each pump) starts from standby at pump_en, so the first cycles after a wake run on a fraction of the pumps' current. The model bench now measures that start at its corner: both pumps at the N = 16 lock bias and codes (icp1 14, icp2 54), outputs held through 1 Ω, up held on in one copy of each and dn in another, pump_en rising from standby (`benches/pump.py`, `pump_start`, gear at a 20 ps step to 121 ns). Each pump's mean of up and dn over its settled current is fitted to a first-order rise after a dead time (`model/fit.py`, `pump_start`), and the fit goes to the relock sweep (each pump's charge scaled at every reference edge after pump_en, which rises at the first compared edge) and to the model deck's wake check (the behavioural pumps' currents scaled by the same rise from the stepped edge, off before it). The settling time to 1% of the current is printed as `pump_start_ns`.

The loop bench's ten-cycle run now raises pump_en at 3 ns, soon after wake and apart from the divider's release at 8 ns, while the PFD stays in reset, so no pump charge reaches the loop before the step. It probes pd and nb of both pumps, takes each gate drive (vdd − pd, nb) over its DC level at the fit's lock bias, averaged over each reference period, and holds the step until every drive stays within 1% (`ten_pump_settle_ns`, from pump_en). At its end it fails when the step's first compared cycle comes before that time, when a drive is still outside 1% at the end, or when the run's last period is over 0.5% from the DC level.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump start to 1% of the current, icp1 and icp2, pumps before the start boost (ns, model bench on commits 08fd73d and d3f5031) | 95.3, 90.7 | 96.4, 86.3 | not run (see below) |
| fitted dead time and time constant, icp1; icp2 (ns) | 8.49, 18.76; 6.99, 18.48 | 7.88, 19.34; 6.24, 15.98 | |
| relock, worst of N = 10 to 16, with that start (ns, at most 1000) | 396 | 560 | |
| deck wake check at N = 16 and 10 (% of the wake error, at most 5) | 1.51, 2.39 | 0.90, 1.85 | |
| pump start to 1% of the current, icp1 and icp2, pumps with the start boost (ns, model bench on commit 2ab1888) | 24.3, 26.4 | 16.6, 22.1 | not run |
| fitted dead time and time constant with the boost, icp1; icp2 (ns) | 2.24, 3.61; 2.37, 2.89 | 2.29, 3.67; 2.25, 2.80 | |
| relock with the boost (ns) | 384 | 548 | |
| deck wake check with the boost at N = 16 and 10 (%) | 2.60, 4.07 | 0.98, 2.56 | |
| ten-cycle run, pumps before the boost: bias within 1% after pump_en (ns), first compared cycle (ns), agreement (%) (loop bench on commit 8d7fc08) | 72.0, 91.7, 2.69 | | |
| ten-cycle run, pumps with the boost (merge of the pump start): bias within 1% after pump_en (ns), first compared cycle (ns), agreement (%) (loop bench on commit 2ab1888) | 20.0, 51.7, 3.38 | | |

Before, the ten-cycle run compared its step while the pumps still carried 10 to 15% less current than the model (design review Y5), and its agreement was 7.32% at tt; with the pumps settled it is 2.69% on the pumps before the boost and 3.38% with it. On the earlier pumps the run held its step four pauses (16 ns) for the bias, to 91.7 ns, and cost 1228 CPU s against 1351 in the CI run; with the boost it waited for none. The model bench's start run at ff on the pumps before the boost stopped on a check of its own: with trap, the held outputs' currents rang from point to point by 2.5% and the run's tail never read flat, so the run now uses gear and 1 Ω holds. With the boost the current overshoots by up to 2 to 4% near 15 ns, which the first-order rise leaves out (fit residual 1.1 and 1.5% rms at tt). Its time constant of about 3 ns is short against a reference period, and the deck's pumps follow the rise through each pulse while the equations take it at the pulse's edge, so the deck's wake check reads 4.07% at N = 10 against its 5%.

### Pushing, lock window and Kp in the fit

The model bench fits three more figures at its corner (design review W12), and the fit in `model/fits` carries them (keys in the note "Corner fits" beside them). Every deck writer of the loop model takes the pushing from the fit: the model deck (`model/loop_model.py`, and through it the model bench's deck checks and `model/ring_stop.py`), the loop bench's settling run and the ripple sweep's behavioural runs, which no longer measure their own. A fit without pushing runs no deck. None of these decks holds lock_det, so the window is for the decks that do, the cold-start deck first.

- Pushing. At each ratio's lock control and band, with vdd − vctrl held, the ring runs at 0.98 and 1.02 times the supply, as the vco bench takes its DC pushing (`benches/model.py`, `supply_pushing`). The fit keeps the centred figure, the change of frequency over the mean of the two over the change of supply (`model/fit.py`, `pushing`), in %/%, the unit of the oscillator's `push` parameter. The decks above hold their supply steady, so the pushing changes none of their figures; it acts where a deck moves vdd.
- Window. lock_det's quiet window is the mismatch bench's window run of the nominal part (refbuf, pfd, lock_det and the pumps' input devices, one phase error a 0.8 ns cycle) at the top ratio's lock bias, searched to 1 ps on each side (`lock_window`, `quiet_window`). The flags change half a cycle after their sample plus lock_det's delay line, 616 ps after the reference edge at tt but 697 ps at ss, after the mismatch bench's read at 660 ps, so the model bench reads them at 760 ps and fails when any flag change comes within 20 ps of the read. At ff the released operating point is solved with 1 GΩ on every node, as the lock_det bench does. Between a read at 660 and at 760 ps the tt window moved by 1 ps on the lead side, which is the run's resolution.
- Kp. Two runs draw 0.35 µA out of vbp and into it, which moves vbp by about 1 mV each way, the loop's own amplitude, and the odd part of the pair, half their difference, is fitted for Kp, gm_b and the bias pole (`vbp_step_pair`). A single 1 mV run read vbp's slow settle from the operating point into the step (see the failure notes); the pair holds neither that drift nor the curvature of the ring's gain in vbp. At ff and N = 16 the pair at 1 mV, at 5.5 mV and at ten times tighter tolerances with half the step gave 4.514, 4.510 and 4.520 GHz/V, and the single 10 mV step that the fit took before gave 4.609 (N = 10: 2.596, 2.593, 2.596 and 2.724; `python3 benches/model.py kp-check ff DIR 16 10` at the lock points of the ff fit of commit 2d0f992, transistors). At tt and N = 16 they gave 3.581, 3.576 (9.2 mV), 3.583 and 3.766 (`kp-check tt DIR 16` at the new tt fit's lock point, commit 2f120c1). The fit moved because the single step read the run's drift, not because of the amplitude: at either amplitude the pair gives the same Kp within 0.15%.

Model bench (`signoff sim signoff/westrim.toml model --corner C`, tt on commit f368340, whose bench is that of commit ff25f02, ss and ff on commit ff25f02; fitted model from transistor runs):

| Figure | tt | ss | ff |
|---|---|---|---|
| pushing at N = 10, 12, 14, 16 (%/%) | −0.0200, −0.0218, −0.0194, −0.0102 | −0.0493, −0.0322, +0.0124, +0.0057 | −0.0007, −0.0007, −0.0019, −0.0024 |
| lock_det window, fb lagging and leading (ps) | 77, 75 | 116, 114 | 50, 49 |
| flags' latest change after the reference edge (ps) | 616 | 697 | 557 |
| vbp step of the pair at N = 10 and 16 (mV) | 0.99, 1.07 | 1.33, 1.19 | 0.80, 0.65 |
| Kp at N = 10, 12, 14, 16 (GHz/V) | 2.339, 2.805, 3.247, 3.581 | 1.934, 2.269, 2.522, 2.722 | 2.595, 3.330, 3.929, 4.489 |
| Kp before, single 10 mV step (GHz/V) | 2.444, 2.915, 3.380, 3.766 | N = 16: 2.78 | N = 16 and 10 at the old lock points: 4.609, 2.724 |
| change of Kp (%) | −4.3, −3.8, −3.9, −4.9 | N = 16: −2.1 | N = 16 and 10: −2.1, −4.7 |
| CPU of the step pairs, pushing runs and window run (s) | 174, 61, 11 | 173, 57, 18 | 247, 60, 76 |
| bench CPU (s) | 1421 | 1249 | 2417 |

Kp before is from the same bench on commit 0d6f3a9 at tt (run on this machine, 1397 CPU s), from the ss run of commit 3077049 in the section "Band plates", and from the ff check above. At tt the step pairs cost 95 s more than the single steps (ngspice's own analysis time, 173 against 79 s), and the pushing and window runs take 70 to 140 s a corner, so the bench takes about 3 to 4 CPU minutes more a corner. The loop bench's fit at N = 16 now takes the pair and the pushing too, about 40 s more. Every model row holds where it held (the CI run of commit 3710eac, on the same model code as commit 0d6f3a9):

| Row | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| bandwidth, least and most (MHz, 5 to 20) | 9.24, 13.82; 8.99, 13.44 | 6.73, 10.64; 6.70, 10.55 | 11.88, 15.63; 11.81, 15.71 |
| phase margin, least (deg, at least 50) | 59.59; 58.58 | 62.22; 61.84 | 52.24; 51.67 |
| jitter after the trim (ps rms) | 2.28; 2.29 | 2.55; 2.56 | 1.59; 1.58 |
| control-path share (ps rms) | 1.32; 1.32 | 1.43; 1.43 | 1.06; 1.05 |
| trim_optimum (%) | 2.21; 0.72 | 1.44; 0.00 | 0.00; 0.00 |
| relock, worst (ns) | 392; 388 | 452; 448 | 332; 332 |
| monitor at 3 and 8 ps (%) | 4.38, 4.72; 4.38, 4.72 | 8.08, 5.68; 8.08, 5.68 | 5.33, 4.25; 5.33, 4.25 |
| pump balance (ps, at most 1, pending) | 1.61; 1.61 | 1.37; 1.37 | 0.51; 0.51 |

The model deck's wake check, bounded at 5% of the wake error, reads 4.00, 2.79 and 4.78% at N = 10 (tt, ss, ff; 4.12% at tt before). The least phase margin at ff falls by 0.57 degrees with the lower Kp, to 51.67, under the code selector's guard of 52 degrees but over the row's 50. `model/select_codes.py` on the three new fits no longer gives the codes in `model/codes.py` (icp1 22, 20, 19, 14 and ICP2 47 to 63, nominal 54) but icp1 14, 13, 13, 13 and ICP2 37 to 63, nominal 48. The ss fit alone makes that change: with the new tt or ff fit beside the earlier ones the selector keeps the codes, and with every new Kp raised by 4% it still gives 36 to 63. The committed ss fit predated the band-plate ties, which raised Kp at ss (section "Band plates"), so the codes were chosen on a weaker ss loop than the ring now has. We left `model/codes.py`, the logic's reset values and every bench at the present codes, and the rows above are at those codes.

The loop bench, whose settling run and model step take the new fit at N = 16 (`signoff sim signoff/westrim.toml loop --corner C` on commit f7106b2; settling run and ten-cycle run as in the table above), gives a final error of 3.192 and 1.689 ps at tt and ss against 3.355 and 1.685 in the CI run of commit 3710eac, no count or sign errors, and agreement of 2.47 and 2.42% against 1.41 and 2.13%, for 1716 and 1157 CPU s. The loop bench was not run at ff.

The stopped-ring case of the next section on the new fits (`make ring-stop` on commit c27c34d, fitted model) restarts at 142.2, 163.1 and 72.7 ns and relocks within 10 ps at 656.1, 776.1 and 356.1 ns (tt, ss, ff), against 138.2, 158.9 and 72.3 ns and 676.1, 936.1 and 356.1 ns on the earlier fits, for 24.5, 30.7 and 30.1 CPU s.

### Stopped ring

We checked in the model that a ring stopped below the span restarts and relocks without the control logic (design review W3). The behavioural oscillator takes an instance parameter `ustop`: below that value of vdd − vctrl its frequency falls to zero over about 2 mV and its phase stands still; at 0, the default, the law is unchanged. `make ring-stop` (`model/ring_stop.py`) starts the closed loop at N = 16 and the reset pump codes with vdd − vctrl = 0.15 V and the stop at the span's slow end, 0.25 V, from the fits in `model/fits`, over 400 reference cycles at a 1 ps step with each fit's leak. With no fb edge, the PFD holds up high after the first reference edge, so vctrl falls at icp1/C1 (0.73, 0.63 and 1.40 mV/ns at tt, ss and ff), and the ring then pulls in and locks in its own band. The band bits are tied and no logic runs in this deck, so no band search can take place, and the fast-end clamp is not in it either; vdd − vctrl never rose more than 4 mV past its lock value. The stop at 0.25 V is an assumption: on transistors the ring runs at both ends of every band's span, so its real stop lies lower and has not been measured (`ring_stop_transistors` in `signoff/pending`).

Run: `make ring-stop` on commit e47ed46 (fitted model):

| Figure | tt | ss | ff |
|---|---|---|---|
| band held | 1 | 0 | 4 |
| restart (ns from the start) | 138.2 | 158.9 | 72.3 |
| relock within 10 ps (ns from the start) | 676.1 | 936.1 | 356.1 |
| relock after restart (ns) | 537.9 | 777.2 | 283.8 |
| final phase error (ps) | 0.80 | 2.20 | 0.58 |
| CPU (s) | 50.9 | 50.5 | 48.1 |

The restart comes 18 to 40 reference cycles after the start, before the logic's 64-cycle dead-ring count would fire; that comparison is arithmetic, not a run with the logic. From the ramp rates, a start more than about 190, 160 and 360 mV below the stop (tt, ss, ff) would pass that count first and send the logic into its preset path. While up is held, icp2 pulls vbp about 0.18 to 0.20 V below vctrl in the model's linear buffer; how the transistor bias generator behaves there is not shown.

### Supply ripple

The ripple bench (`benches/ripple.py`, bench `ripple` in `signoff/westrim.toml`, row ripple_jitter) runs the loop at 4.0 GHz in four steps. Every run takes the restarts' maximum step of 1.25 ps (200 steps a cycle), because the ring's simulated frequency moves with the step.

- Start: the oscillator bench's ring-alone runs pick the band and a first control at the vco bench's coarse step, and three ring-alone runs at 1.25 ps around that control give the control for 4.0 GHz and Kv.
- Ring-alone run: westrim_core's oscillator, bias generator, C1 and dividers, under the core's own instance and net names, start from an operating point with the ring parked and C1 at that control. The run reads clk_out's frequency over 2 ns windows until two agree within 50 ppm, trims C1 while the error is above 50 ppm (at most twice), and saves every node 0.3 ns before an fb edge. Each window takes an even number of periods, because div2 loads alternate clk_out edges differently.
- Settle: the loop-alone deck starts from that save with the supply behind 0.5 Ω, its pumps, PFD and refbuf solved around the held nodes. The monitor's internals and lock_det, which act on nothing in the loop in mission mode, are left out and their input loads kept. The deck measures refbuf's delay on one reference pulse and its own first fb edge, places the reference on the next fb edge with no step, runs two locked cycles and saves every node.
- Restarts: 20 ns, one common period of ripple and reference, with 5 mV peak at 100 MHz on the supply through 0.5 Ω and without, as two ngspice processes side by side. The ripple-off run must stay under 1 ps, and the restart's first clk_out edges must follow the settle's own within 0.5 ps.

Where ngspice finds no operating point for a staged run (every ring-alone run at ff and −40 °C), the point is solved alone with a shunt on every node and the run starts from it.

| Figure | tt | ss | ff |
|---|---|---|---|
| dj_pp, ripple on (ps, at most 10) | 1.580 | 1.689 | 1.339 |
| dj_pp_off, ripple off (ps, bench fails at 1) | 0.294 | 0.219 | 0.202 |
| restart jump (ps) | 0.006 | 0.003 | 0.007 |
| band, vdd − vctrl at the start (V), Kv (GHz/V) | 1, 0.3222, 9.36 | 0, 0.3648, 6.99 | 4, 0.3691, 11.48 |
| ring-alone error at the save (ppm), C1 trims | 18.1, none | 30.6, none | −4.0, one of 0.372 mV |
| fb edge after the ring-alone run's (ps) | 4.38 | 5.66 | 3.69 |
| phase error at the first and last locked cycle (ps) | 0.13, −0.89 | 0.28, −0.08 | 0.11, −0.46 |
| supply current (mA) | 3.12 | 3.25 | 4.87 |
| points: ring-alone, settle, each restart, whole bench | 10,684, 13,217, 16,068, 68,722 | 10,728, 13,216, 16,068, 68,101 | 16,990, 13,219, 16,068, 76,313 |
| CPU: start, ring-alone, settle, both restarts, whole bench (s) | 39, 50, 200, 410, 700 | 28, 46, 172, 466, 713 | 42, 81, 196, 419, 739 |
| CPU a point: restarts, whole bench (ms) | 12.77, 10.18 | 14.51, 10.47 | 13.04, 9.68 |
| commit | 2149879 | 2149879 | 2149879 |

Runs: `signoff sim signoff/westrim.toml ripple --corner C --out build/signoff/ripple-ripple-C` on commit 2149879, loop-alone transistor deck, one corner at a time, with four other simulation jobs on the same 8-core machine. The 100 MHz ripple gives 1.3 to 1.7 ps, against 10 ps. What the ripple-off run keeps is div2's alternating load on clk_out, about 0.12 ps between even and odd edges, and the rest of the walk to the pumps' static offset, which the window's line takes out but for about 0.1 to 0.2 ps. At ff the three runs at 1.25 ps read the frequency 1 ns after the ring's release, before the bias has settled at −40 °C, so the ring-alone run started 1,070 ppm fast and one C1 trim took it to −4 ppm. With three locked cycles instead of two the same bench gave 1.589 and 0.259 ps at tt, 1.692 and 0.211 ps at ss (commit 633e476) and 1.342 and 0.183 ps at ff (commit 8c5f01f), for 897, 915 and 933 CPU s.

The bench's CPU is set by the whole deck's points, about 45,000 a corner at 1.25 ps, and their cost moves with the machine's load: the restarts ran at 12.8 to 17.8 ms a point over these runs. Leaving lock_det out cut the whole deck's cost a point by 14%: 17.4 against 20.2 ms over 6,453 points of the start deck at tt (`benches/core_deck.py`'s deck from 7 to 14 ns, outside sign-off). The first form of this bench, which settled from the supply's ramp with trims and up to 40 locked cycles and measured over 40 ns, took 84 CPU minutes at tt (commit 66c862c).

## Crossings of every block

Each block's shortest bench ran once at ss and ff and at the four crossings, outside CI (`python3 benches/crossings.py --bench B --run R`, runs side by side on commit 77f040a's files, table by `python3 benches/crossings.py --table-only` from the runs' records; transistors). The vco and clamp runs at the crossings are those of commit 562fadf, whose ring and bias differ from the product's only in comments. As for the first core, signoff refuses `--at rscale` and `--at cscale` for a deck bench, so for the R and C crossings of a deck bench the deck that signoff wrote at ss or ff ran with its rscale and cscale changed ("stand-in").

| Bench | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R and C −20% | ff, R and C +20% |
|---|---|---|---|---|---|---|
| refbuf | works | works | works | works | works (stand-in) | works (stand-in) |
| pfd | works | works | works | works | works (stand-in) | works (stand-in) |
| cp | works | works | works | works | fails (stand-in) | works (stand-in) |
| hold | works | works | works | works | works (stand-in) | works (stand-in) |
| lock_det | works | works | works | works | works (stand-in) | works (stand-in) |
| delay_cell | works | works | works | works | works (stand-in) | works (stand-in) |
| d2s | works | works | works | works | works (stand-in) | works (stand-in) |
| div2 | works | works | works | works | works (stand-in) | works (stand-in) |
| div58 | works | works | works | works | works (stand-in) | works (stand-in) |
| kick | works | works | works | works | misses band overlap | works |
| clamp | works | works | works | works | works | works |
| vco | works | works | works | works | works | works |
| monitor_fe | works | works | works | works | works | works |

The runs took 654 CPU minutes. Two cases failed:
- **cp at ss with R and C −20%.** The stand-in deck stopped at 8.4 ns with a timestep too small at the pump's supply source, so no figure came out. The same deck at that corner of `signoff/crossings.toml` (below) stopped at the same point, at the fb source's edge, and with gear as well; with trap at xmu 0.4, which damps trap's ringing, it runs through, so the pump deck now runs so at every corner. At ss its figures move by at most 0.3% (offset 69.40 against 69.61 ps).
- **kick at ss with R and C −20%.** The kick bench's quick estimate of band overlap is 3.79%, against 5. The vco bench, which judges the row, gives 8.00% at that crossing (section "Crossings" above). Both are the smallest overlap of any case (design review X3).

The other findings:
- **lock_det.** At ss, −40 °C, at ff, 125 °C, 0.665 V, and at ss with R and C −20%, lock_det raises no flag at 30 or 60 ps of phase error. Its window moves with the corner, as on the first core, and no row of the specification judges it there.
- **monitor_fe.** The comparator's untrimmed offset is 3.5 to 4.3 ps at the three slow or hot crossings, against the fine range's 3 ps budget (`comparator_offset`). At ss, −40 °C the largest fine step is 0.87 ps and the largest coarse step 18.8 ps, against budgets of 0.8 and 15 ps. At ff with R and C +20% the largest fine step is 0.84 ps.

### Crossing rows

The crossings at which the first core failed, and the R and C crossings that signoff cannot run from the main configuration, are kept as rows of a second configuration, `signoff/crossings.toml`, whose corners are the four crossings: the oscillator rows of the specification with its limits, div_chain and kv_4g, the cell's least gain at the span's ends and the clamp point (`ring_gain`, at least 1.5, so the ring never stops), and the pump deck. `make test` runs it after the main configuration, so CI runs it on every landing; in the CI run of commit 3710eac it took 45.5 CPU minutes (vco 14.7 with `--crossing`, clamp 0.7, pump deck 28.2, cp_start 1.9). Each bench ran once at each crossing (`signoff sim signoff/crossings.toml BENCH --corner C`, commit 34a6027 for vco and clamp and for the pump deck at three crossings with plain trap, and commit d481f41 for the pump deck at ss with R and C −20% at xmu 0.4; the circuits are the product's; transistors):

| Row | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R and C −20% | ff, R and C +20% |
|---|---|---|---|---|
| vco_low (GHz, at most 2.5) | 0.9613 | 2.3493 | 2.1828 | 0.9991 |
| vco_high (GHz, at least 4.0) | 4.6539 | 9.3262 | 7.6407 | 5.8434 |
| band_overlap (%, at least 5) | 23.01 | 19.79 | 8.00 | 41.00 |
| div_chain (runs, 0) | 0 | 0 | 0 | 0 |
| kv_4g (GHz/V, at most 12) | 9.528 | 8.600 | 6.115 | 13.522 (missed) |
| ring_gain (at least 1.5) | 2.966 | 1.955 | 1.694 | 3.550 |
| pump deck, plain trap (commit 34a6027) | runs | runs | stops at 8.4 ns | runs |
| pump_deck_end at xmu 0.4 (ns, at least 45; commit 38c19bd's deck) | stops at 11.0 ns | 45 | 45 | 45 |

Both of the first core's failing cases hold: the ring runs at ss, −40 °C with a least gain of 2.97, and band 7's slow end is 2.349 GHz at ff, 125 °C, 0.665 V. Kv at ff with R and C +20% misses (design review X5), and stands in `signoff/pending` as `crossings:spec:kv_4g`.

The pump deck is numerically fragile at its source edges, where codes and clocks switch together. With plain trap it stopped at 8.4 ns at ss with R and C −20%; with trap at xmu 0.4 that crossing runs, but ss at −40 °C stops at 11.0 ns, again on a timestep too small (at the held output's source). The deck keeps xmu 0.4, with which tt, ss and ff run, and `crossings:spec:pump_deck_end` stands in `signoff/pending`; the cause is not found. The row reads the deck's end time, so that `signoff run` runs the deck at all: the whole run of this configuration on commit 38c19bd (`make crossings-signoff`, SIGNOFF OPEN, 5 of 6 rows, kv_4g open) left the pump deck out, since no row then read it.

The pump deck's step. The deck ran 45 ns at a 1 ps step cap, 28.2 of the crossing configuration's 45.5 CPU minutes in the CI run of commit 3710eac. ngspice's own counts (`rusage all` in a scratch copy of the ss, R and C −20% deck, run to 5 ns) show the cap alone set the step: 5020 steps for 5 ns, none rejected, 2.1 Newton iterations and 16 ms a step, 87% of it in loading the devices. A 10 ps cap took 4670 steps for the whole 45 ns, and trtol 1 in place of 7 added 1%, so the truncation error hardly limits the step there. The deck now runs at a 5 ps cap with trtol 0.02: the truncation error cuts the step at each edge and flat stretches run at the cap. Each current is a 300 ps average of a flat current and moves by at most 0.06%; the net charge over the three cycles at zero phase error sums short pulses after each edge and is the figure the step moves most. `signoff sim signoff/crossings.toml cp --corner C`, the 1 ps deck of commit 0d6f3a9 and the deck of commit 5244b06, CPU seconds (user and system) of the command on this machine beside other jobs; transistors:

| Figure | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R and C −20% | ff, R and C +20% |
|---|---|---|---|---|
| CPU at 1 ps (s) | 748.4 | 642.1 | 667.0 | 710.7 |
| CPU at 5 ps, trtol 0.02 (s) | 230.7 | 225.6 | 178.7 | 241.3 |
| pump_deck_end (ns, at least 45), both decks | 45 | 45 | 45 | 45 |
| mid_sink_low_ua, 1 ps and 5 ps | 11.8583, 11.8586 | 13.7936, 13.7949 | 8.3652, 8.3683 | 24.5657, 24.5654 |
| full_source_high_ua | 25.7735, 25.7735 | 31.5171, 31.5165 | 18.5103, 18.5102 | 47.6101, 47.6146 |
| mismatch_full_low_pct | 24.3943, 24.3970 | 47.1319, 47.1236 | 44.2950, 44.2616 | 8.0811, 8.0918 |
| charge_per_cycle_low_fc | 0.17107, 0.17132 | 0.68012, 0.68224 | 0.58329, 0.58379 | 0.01372, 0.01248 |
| charge_per_cycle_high_fc | 0.23033, 0.23047 | 0.01363, 0.01408 | 0.00829, 0.00729 | 0.32832, 0.33116 |
| offset_low_ps | 14.426, 14.447 | 49.307, 49.456 | 69.728, 69.762 | 0.559, 0.508 |
| offset_high_ps | 21.131, 21.145 | 0.837, 0.865 | 0.863, 0.760 | 16.314, 16.455 |
| largest change of any current | 0.013% | 0.009% | 0.053% | 0.019% |

The four crossings took 2768 CPU s at 1 ps and 876 s now, 3.2 times less. The charge a cycle moves by at most 0.003 fC (0.15 ps of offset). A 2.5 ps cap at trtol 0.02 at ff with R and C +20%, where that move is largest, gives 0.33117 fC (high) and 0.01265 fC (low), with the new deck's 0.33116 and 0.01248 and not the 1 ps deck's 0.32832 and 0.01372, so at that crossing the move is the 1 ps deck's own step error rather than a new one. We have not run the deck at a step finer than 1 ps. The main configuration runs no row on the deck; its tt, ss and ff runs (`signoff sim signoff/westrim.toml cp --corner C`, commit 5244b06) reach 45 ns in 203.7, 186.5 and 226.9 CPU s. Attempts, on scratch copies of the signoff deck unless the crossing column says signoff:

| Form | Crossing | CPU (s) | Result |
|---|---|---|---|
| 10 ps cap | ss, R and C −20% | 108 | the end-time measure found no point at 45 ns; charge low +8% |
| 10 ps cap, trtol 1 | ss, R and C −20% | 109 | runs; charge low −2.9%, charge high 0.008 to −0.005 fC |
| 5 ps cap | ss, R and C −20% | 169 | runs; currents within 0.11%, charge high +0.004 fC |
| 2 ps cap | ss, R and C −20% | 131 to the stop | stopped at 16.4 ns, timestep too small at the pumps' supply source |
| 5 ps cap (signoff) | all four, in the order of the table above | 145, 146, 159, 157 | runs; charge up to +0.022 fC a cycle (low, ss −40 °C, +13%) and −0.025 fC (high, ff R and C +20%) |
| 5 ps cap, trtol 0.1 | ss, −40 °C | 160 | charge low +0.008 fC (+4.7%) |
| 5 ps cap, trtol 0.02 | ss, −40 °C | 244 | every figure within 0.24% |
| 5 ps cap, trtol 0.02 (signoff) | all four | table above | kept |
| 2.5 ps cap, trtol 0.02 | ff, R and C +20% | 345 | runs; charge within 0.0002 fC of the 5 ps deck |

The deck benches print no CPU figure. ngspice's `rusage` prints its times as labelled text ("Total elapsed time (seconds) = ...", which this build takes from the wall clock), and we found no control-language function that returns CPU time into a vector, so a plain deck cannot echo a `cpu_s = ...` figure of its own; the CPU above is the sign-off command's, from `time`.

With the band plate ties the crossing configuration runs the vco bench with `--crossing`: the band table with the divider chain, and Kv at 4.0 GHz, without the wake, the operating points below 4.0 GHz, pushing and the drift, which no crossing row reads. `signoff sim signoff/crossings.toml B --corner C`, vco on commit a0f1485 at the R and C crossings and on commit f8b3bcc at the others (a0f1485 changed only the drift run, which a crossing run leaves out), clamp on the files of f8b3bcc; transistors:

| Row | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R and C −20% | ff, R and C +20% |
|---|---|---|---|---|
| vco_low (GHz, at most 2.5) | 0.9613 | 2.3490 | 2.1822 | 0.9990 |
| vco_high (GHz, at least 4.0) | 4.7079 | 9.4040 | 7.7248 | 5.9025 |
| band_overlap (%, at least 5) | 22.10 | 19.18 | 7.28 | 40.01 |
| div_chain (runs, 0) | 0 | 0 | 0 | 0 |
| kv_4g (GHz/V, at most 12) | 9.424 | 8.554 | 6.020 | 13.198 (missed) |
| ring_gain (at least 1.5) | 2.966 | 1.955 | 1.694 | 3.550 |
| vco bench CPU (s) | 307.5 | 181.7 | 196.1 | 433.8 |
| clamp bench CPU (s) | 10.8 | 9.8 | 12.1 | 9.4 |

CPU moves with the machine's load: runs of the same crossing path on the working tree before f8b3bcc took 173.6 and 381.3 s at the R and C crossings. The whole vco bench took 536 to 1330 s at the crossings before. The divider runs of the band table are now 93 to 96% of what is left, and every crossing row but kv_4g reads them.

The wire-load study on the second core is in `doc/wire_load.md`.

## Mismatch

The plan holds the pumps' static phase offset to 15 ps at 3σ over ten fixed seeds at tt, with lock_det's quiet window at least that spread plus 15 ps. The mismatch bench (`benches/mismatch.py`) is in the sign-off run (rows `pump_balance_spread` and `lock_window_margin`). On the first ring's bias the stacked pumps gave 84 ps (icp1) and 30 ps (icp2) after three recorded attempts (`doc/pumps.md`). On the second core, with icp1 at code 14 of three units and icp2 at code 54 of six, the sign-off run's bench at tt (`make signoff` on commit 93ebe0f, mismatch bench, transistors) gives:

| Figure | tt |
|---|---|
| vdd − vctrl at lock (mV) | 327.7 |
| icp1, icp2 at their codes (µA) | 8.82, 65.6 |
| balance at zero mismatch, icp1 and icp2 (ps) | 0.47, −2.22 |
| 3σ over ten seeds, icp1 and icp2 (ps, limit 15) | 47.6, 24.9 |
| lock_det's quiet window, least over the seeds (ps) | 78.0 |
| window less the 3σ spread and 15 ps (ps, at least 0) | 15.4 |
| periodic jitter of the 3σ offset, peak to peak (ps) | 8.72 |
| bench CPU (s) | 356 |

So lock is declared under mismatch, with 15.4 ps to spare, but the spread is three times the plan's 15 ps. icp1 is six times the first ring's, and the spread in ps fell only from 84 to 48, so the switching charge's spread grew with the pump's size: about 0.42 fC at 3σ against 0.12 fC. This is the fourth recorded attempt at the spread; a cascode between the legs and the steering nodes, which keeps the steering nodes still at each switching, is the next. Design review X8 also shows that ten seeds bound σ only within a factor of 1.83.

### Thirty seeds and a 1 ps window

Design review Y7 showed that ten seeds understate icp2's spread, that the window read on a 4 ps grid overstates the margin, and that the lock bias came from a committed copy of the model bench's fit. The bench now finds its own lock control on the ring, bias_gen and hold, measures the ring's edge shift per fC on vbp with its own kicks, runs 30 seeds, and reads lock_det's window on a 1 ps grid (`doc/pumps.md`, section Mismatch bench). `signoff sim signoff/westrim.toml mismatch --corner tt`, transistors, before and after the pumps' start boost and standby ties (Y5, Y6):

| Figure | commit f6399bd | commit 0f4547b |
|---|---|---|
| vdd − vctrl at 4.0 GHz, band 1, from the bench's own search (mV) | 327.45 | 327.45 |
| icp1, icp2 at their codes (µA) | 8.80, 65.5 | 8.80, 65.5 |
| balance at zero mismatch, icp1 and icp2 (ps) | 0.48, −2.20 | 0.40, −2.23 |
| 3σ over 30 seeds, icp1 and icp2 (ps, limit 15) | 54.4, 27.9 | 46.7, 34.6 |
| lock_det's quiet window at zero mismatch, lag and lead (ps) | 77, 76 | 77, 76 |
| lock_det's quiet window, least over the seeds (ps) | 74 | 74 |
| window less the 3σ spread and 15 ps (ps, at least 0) | 4.6 | 12.3 |
| ring edge shift per fC on vbp (ps) | 2.741 | 2.741 |
| icp2's offset at each part's lock point, 3σ (ps) | 50.1 | 65.8 |
| periodic jitter of the 3σ part, peak to peak (ps) | 8.99 | 11.81 |
| bench CPU (s) | 382 | 470 |

The pumps' new start and standby devices take their own draws, so from the merge on each seed gives every device a different offset; the per-seed balances of the two runs are not correlated (0.34 for icp1, −0.01 for icp2), and the change of each 3σ lies within the scatter of a σ taken from 30 seeds (about −20% to +34% at 95%). The bench's CPU moved between 340 and 441 s over three runs of the same code before the merge, with the machine's load, and the merged pumps' extra devices add to every balance run.

Lock is still declared under mismatch. The periodic jitter is now taken at each part's own lock point (icp2's balance less icp1's), which the spread of icp1 alone bounded before. At 11.8 ps it is over the specification's 10 ps of deterministic jitter before the ripple's share (1.617 ps at tt, commit 66c862c, loop-alone transistor deck), so the goal `dj_3sigma_tt_ps` stands pending; an offset trim set at calibration (design review Y4) is the remedy, and it is not built.

## Junctions

Every device carries its source and drain junction areas and perimeters from the fin pitch (27 nm) and the diffusion between gates (54 nm gate pitch less the 20 nm gate, 34 nm), with the reason in one comment per file. The kit's cards carry no junction parameters, so the device model's defaults apply (0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias). `tests/test_junctions.py` fails when a device line of `spice/` lacks any of the four. On the first core the junction areas slowed the delay cell from 27.9 to 29.2 ps at tt (delay_cell deck) and moved the first pumps' balance to about −12 ps, which took the loop's final error past 10 ps; with the second core's pumps the balance at zero mismatch is under 1.8 ps at every corner (section "In the loop").

## Monitor PWL check

The monitor rows draw hit counts from the monitor model's formula. We check that formula against fixed-seed Gaussian clk_out edges that pass through the transistor front end (design review W11). `benches/monitor_pwl.py` runs inside the model bench after the monitor rows, at every corner, on that corner's front-end curves, flip and window, and gives the project row `monitor_pwl`: the largest deviation of a hit count from the model, in binomial standard deviations, at most 3.

Each code pair takes two runs.

| Run | Circuit | What it gives |
|---|---|---|
| line run | refbuf, coarse_dly at code 48, both vcdl at the pair's codes, both edge_cmp on clk_out; one reference edge from the operating point, 1 ps step and trtol 1, as the front end's line runs | each line's delay from ref_buf to its output, the shape of that edge at nine levels, and the clk_out driver's delay |
| decision run | both edge_cmp on one clk_out, driven as the front end's trials drive it (d2s's last two stages on 20 fF and div2's clock gates); each comparator clocked by its line's edge, replayed at the pin every two output periods; 5 ps step | 100 counted decisions a comparator, read from q two clock edges later as the logic reads it (q low is a hit) |

Python writes clk_out as a 4 GHz clock whose every edge is moved by its own Gaussian offset, seed 1 with the jitter and pair as sub-seeds. Its nominal rise lies where fine code 64 would see half hits. For 3 and 8 ps rms the top line sits at the code where the model's hit fraction is about 0.88 and 0.98 and the bottom line about 0.12 and 0.02, half the spread on either side of the dead zone's ends at M/N = 200/4096. The model's prediction at a code is Φ(m / √(σ² + w²)), where m is clk_out's nominal rise after ref_buf less coarse[48] + fine[code] from the front end's curves and less the comparator's flip (linear between its fast and slow clock codes), σ the injected jitter and w the comparator window. The deviation is |k − np| / √(np(1 − p)), with p clipped to [1/n, 1 − 1/n] so that a prediction of under one hit or one miss counts as one.

The decisions run every 500 ps, not every 4 ns, and the lines' edges are replayed rather than run for every decision: a line run of one edge costs 10 to 16 CPU s, and a decision of one comparator about 0.35 CPU s. So the check tests the lines' delays at the pair's codes against the curves and the comparator's flip and window against its decisions, but not the lines' behaviour over many reference cycles.

Results (model bench, `signoff sim signoff/westrim.toml model --corner C` on the files of commit 1963b12, schematic with transistor front end; every other model row at these corners read as in the CI run of commit 3710eac, and pump_balance still misses at tt and ss):

| Figure | tt | ss | ff |
|---|---|---|---|
| monitor_pwl: worst deviation (binomial σ, at most 3) | 1.86 | 2.49 | 3.84 (missed) |
| code and jitter of the worst | bottom 79, 8 ps | bottom 73, 3 ps | bottom 71, 3 ps |
| line runs against the curves (ps) | −0.51 to −0.48 | −0.64 to −0.61 | −1.86 to −1.70 |
| edges, codes | 800, 8 | 800, 8 | 800, 8 |
| monitor_pwl_cpu_s | 329 | 347 | 452 |

Hits at tt, of 100 at each code:

| Jitter | top code, hits, model | top code, hits, model | bottom code, hits, model | bottom code, hits, model |
|---|---|---|---|---|
| 3 ps | 58: 91, 88.2 | 53: 99, 98.5 | 70: 8, 11.3 | 75: 3, 1.3 |
| 8 ps | 48: 90, 88.0 | 34: 97, 98.5 | 79: 19, 12.8 | 92: 2, 1.7 |

The lines at coarse code 48 run 0.5 and 0.6 ps faster than coarse[48] + fine[code] at tt and ss; the fine curve is measured behind coarse code 64, and the check keeps that difference as a model error. The check costs about 5.5 CPU minutes a corner against the 1.5 aimed for, since each comparator's decision costs about 0.35 CPU s; 1.5 minutes would allow about 20 decisions a code, too few to judge a hit fraction near 0.02 or 0.98.

At ff the row misses. Every bottom code there sees about twice the model's hits, and the line runs put the lines 1.70 to 1.86 ps earlier than the curves, of which 1.42 ps is the coarse line alone: the line run reads 589.38 ps at coarse code 48 and the front end's transient point 590.79 ps, both at trtol 1. The front end's deck gives 590.79 ps whether its operating point comes by gmin or by source stepping, while the line run's deck gives 589.38 ps, and 590.00 ps once its comparators' latches start from the solver instead of a decision. So at ff the coarse line's delay still scatters by over 1 ps with parts of the deck that do not touch it, at trtol 1 and the default reltol; a tighter reltol, whose operating point failed at ff, is the next step. The miss lies in the model's curves or in the check's line run, not in the comparators: taken from the margins at the pins, without the line runs' offset, the ff hit counts lie within 2.0 binomial σ of the model's formula. The row stands in `signoff/pending`.
