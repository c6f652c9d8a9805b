# Corner fits

The three JSON files are generated. `benches/model.py` writes each as `fit.json` in its run folder during `signoff sim signoff/westrim.toml model --corner CORNER`, and the files here are copies from the runs at tt, ss and ff. `model/select_codes.py` reads them and generates `model/codes.py`, the register defaults of the pump codes. To renew them, run the model bench at the three corners, copy each `fit.json` here under its corner's name, and run `python3 model/select_codes.py`.

## Keys

Every figure is in SI units unless its name says otherwise. `model/fit.py` reads and checks them (`CornerFit` and `RatioFit`).

| Key | Where | Meaning |
|---|---|---|
| corner, vdd, cscale, fref | corner | the run's corner, its supply (V), capacitor scale and reference (Hz) |
| c1 | corner | loop capacitor (F), scaled by cscale |
| droop | corner | rise of vdd − vctrl over 20 µs of standby (V) |
| balance_icp1_ps, balance_icp2_ps, leak | corner | each pump's static offset at zero phase error (ps), and the net current drawn out of vctrl at lock (A) |
| pump_start | corner | each pump's first-order rise after pump_en: delay, tau and time to 1 % (s) |
| window_lag, window_lead | corner | lock_det's quiet window: the phase error (s) at which it starts to flag with fb lagging and with fb leading the reference, on transistors at the corner, searched to 1 ps |
| ratios | corner | one entry for each N = 10, 12, 14, 16, with the keys below |
| n, band | ratio | divide ratio and the band that holds N × fref nearest mid-span |
| f_lock, vc_lock | ratio | N × fref (Hz) and the vdd − vctrl (V) that gives it |
| vbp_offset, vbn | ratio | vbp − vctrl and vbn at lock (V) |
| kv, kv2 | ratio | oscillator gain in vdd − vctrl (Hz/V, Hz/V²), vbp following |
| kp | ratio | oscillator gain in vdd − vbp at fixed vctrl (Hz/V), from a step of about 1 mV on vbp |
| gm_b, f_bias, c_vbp, ring_load_vbp | ratio | vbp buffer transconductance (S), bias pole (Hz), capacitance on vbp and the ring's share of it (F) |
| icp1_up, icp1_dn, icp2_up, icp2_dn | ratio | each pump's current a code (A) at that ratio's locked vbn |
| push | ratio | DC supply pushing at vc_lock (%/%), vdd − vctrl held, from two ring runs at ±2 % supply |

A fit without push or without the window still loads, but `RatioFit.pushing()` and `CornerFit.window()` refuse it, so no model deck runs without them.
