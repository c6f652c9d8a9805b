# Second analog core

The second core keeps the pins, the loop architecture and every block's ports, and changes delay_cell, ring, bias_gen, cp and pfd. It answers design review W1 to W5: the first core's bands moved its tuning curve by 30 to 40% while the control span covered 1 to 8 GHz, so Kv was 17.5 to 51 GHz/V and the replica amplifier's noise set the jitter; its pump legs ran in weak inversion; and the span's ends stopped the ring at ss and −40 °C and missed 2.5 GHz at ff, 125 °C and 0.665 V. This note is the plan that was reviewed before the change. The figures in it are targets and hand estimates unless a run is named; the measured figures go to the README and `doc/wire_load.md` with their runs.

## Ring and bias

### Where the frequency comes from

In the first core the symmetric load's conductance is the only load, G_sym ≈ 2k·(vdd − vctrl − Vt), so f is proportional to the overdrive and Kv/f = 1/(vdd − vctrl − Vt), about 8 /V at the tt lock point. No overdrive that fits a 0.7 V supply gives Kv/f near the 3 /V that 12 GHz/V at 4.0 GHz needs.

The second cell adds a fixed load conductance G_f beside the symmetric load on each output: a resistor from vdd to the output. The cell's frequency is then

f ≈ (G_sym(vctrl) + G_f) / (c·C), Kv ≈ (dG_sym/dvctrl) / (c·C), so Kv/f = (dG_sym/dvctrl) / (G_sym + G_f).

With G_f about twice G_sym at the lock point, Kv/f falls by three, to about 2.7 /V at tt, 11 GHz/V at 4.0 GHz. The capacitor bands change C and so scale f and Kv together, which keeps Kv/f the same in every band. A resistor holds its conductance when the supply moves (C1 holds vdd − vctrl, and the resistor sees only the swing), so pushing stays set by the symmetric load as before.

The replica half cell carries the same G_f, so the replica amplifier still sets vbn until the replica's low level sits at vctrl, and the cell's swing still ends at vctrl. A share of the tail current added beside the mirrored tail would be undone by the replica loop, which would lower vbn until the total current again gave a swing to vctrl, leaving f(vctrl) as it was; the conductance share is outside that correction.

### Bands

The bands carry process, voltage, temperature and the four output frequencies, and the control trims within a band. Three binary capacitor bits per output, with a larger step than the first core's, give C = C0 + b·Cu for b = 0 to 7.

| Figure | Target |
|---|---|
| ratio of band 7's capacitance to band 0's | about 3.2 |
| frequency step between adjacent bands | 31% at band 0, 7.5% at band 7 |
| tuning range of each band over the span | at least the largest step plus 5% overlap, about 40% of its centre |
| lowest band 7 frequency over the span, at every corner and crossing | under 2.5 GHz |
| highest band 0 frequency over the span, at every corner and crossing | over 4.0 GHz |
| Kv at 4.0 GHz in the band the search picks | at most 12 GHz/V at every corner, at most 2:1 between corners |

Since f is nearly linear in vdd − vctrl once G_f dominates, Kv changes little along the span, and the preset at mid-span puts the band search's pick within half a band step of the centre.

### Span and clamp

The span runs from vdd − vctrl of about 0.25 V (slow end, the symmetric load near threshold, G_f still loading the output) to about 0.42 V (fast end). At the fast end the output's low level approaches the pair's and tail's headroom, which is what stopped the first ring at ss and −40 °C. A clamp holds vdd − vctrl under the span's fast end, so the ring's gain stays above 1.5 at every corner and crossing. The clamp is a high-threshold follower from vdd into vctrl whose gate sits a threshold above the span's end, referenced to vdd. In the span its gate is at least 150 mV under its threshold, which keeps its leakage into vctrl near the hold switch's, a few pA at ss and 125 °C. The slow end needs no clamp, because G_f keeps the cell's gain above one there.

### Replica amplifier

The amplifier gets a real tail current source, mirrored from a fixed reference, in place of the switch in triode. Its gm is set by its noise share: the first core's amplifier gave 8.1 nV/√Hz white referred to vctrl, and four times its current halves that. With Kv three times lower the amplifier's share at ss falls from 5.09 ps to about 0.9 ps.

## Pumps and PFD

The legs and their mirrors run in strong inversion at one density: each leg is one or more unit devices of the mirror's own size, long enough that the unit sits well above threshold at the tt lock bias (gm/Id about 10 /V or less), with source degeneration where the headroom allows. The mirror that takes the reference from vbn runs at the same density as the legs, and the up and dn legs match at the output voltage through the sink's replica amplifier, as now. The PFD's reset delay is shortened, so the both-on overlap falls from about 52 ps towards 25 ps, which halves the charge that a current mismatch puts into each cycle.

icp1 rises with the lower Kv so that fn and damping stay where they are: ωn² = Icp1·Kv/(N·C1), so Kv three times lower asks for icp1 three times higher, about 4.5 µA at code 8. The proportional path keeps R = (Icp2/Icp1)·(Kp/Kv)/gm_b, so icp2 rises by the same factor or gm_b falls, with the bias pole still five times above the unity gain.

If the spread needs it, the logic sets a small pump trim from lock_det's early and late counts. The plan does not expect to need it.

## Expected loop at 4.0 GHz

| Figure | tt | ss | ff |
|---|---|---|---|
| Kv (GHz/V) | 10 | 8 | 12 |
| Kp/Kv | about 0.35 | about 0.35 | about 0.35 |
| icp1 at code 8 (µA) | 4.5 | 5.5 | 4 |
| icp2 at code 41 (µA) | 40 | 50 | 35 |
| fn (MHz) | 3.3 | 3.3 | 3.3 |
| damping | about 1 | about 1 | about 1 |
| bias pole (MHz) | over 50 | over 50 | over 50 |

## Noise shares at ss, nominal code

| Source | First core (ps rms) | Target (ps rms) |
|---|---|---|
| ring | 2.15 | 2.5 |
| replica amplifier | 5.09 | 0.9 |
| vbp buffer | 2.06 | 0.8 |
| pumps | 0.59 | 0.5 |
| hold switch | 0.85 | 0.3 |
| control path (amplifier, buffer, pumps, hold) | 5.59 | at most 2.0 |
| dividers, PFD, d2s | 0.03 | 1.0 |
| total, against 4.0 at ss after trim and 5 at tt and ff | 5.98 | about 3.3 |

## Mismatch

At 15 mV σ on every device of both pumps, the PFD and lock_det, the pumps' static phase offset is at most 15 ps at 3σ over ten fixed seeds at tt, which with icp2 gives under 1 ps of periodic jitter. lock_det's quiet window is at least that spread plus 15 ps, about 30 ps, against its present 30 to 60 ps.

## Junctions

Every device carries its source and drain junction areas and perimeters from the fin pitch (27 nm) and the diffusion between gates (54 nm gate pitch less the 20 nm gate, 34 nm). The kit's cards carry no junction parameters, so the device model's defaults apply (0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias). On the first core this slowed the delay cell from 27.9 to 29.2 ps at tt (delay_cell deck).
