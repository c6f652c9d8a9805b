refbuf bench: 250 MHz reference through 100 ohm with 25 ps edges, pfd, lock_det and coarse line as load
.include spice/refbuf.sp
.include spice/pfd.sp
.include spice/lock_det.sp
.include spice/coarse_dly.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst 0 0
Vhi hi 0 {vdd}

* REFERENCE THROUGH 100 OHM
Vref src 0 PULSE(0 {vdd} 1n 25p 25p 1.975n 4n)
Rsrc src in 100

* BUFFER AND ITS LOADS
* The feedback input is held low, so the pfd sits with up high and both its inputs load the buffer as in the loop.
Xbuf in out vdd vss refbuf
Xpfd out vss rst up upb dn dnb vdd vss pfd
Xld up dn out vss early late vdd vss lock_det
Xcd out vss vss vss vss vss vss hi dly vdd vss coarse_dly

* A 1 Gohm shunt on every node lets the operating point converge with the flip-flops' loops.
.options method=trap rshunt=1e9
.tran 1p 10n 0 1p
.control
run
let fails = 0
let vs = v(vdd)[0]
let half = vs/2
let lo10 = vs/10
let hi90 = 0.9*vs
let tend = -1
meas tran tend find time at=10n
let tr_in = -1
let tr_out = -1
let tf_in = -1
let tf_out = -1
let t10 = -1
let t90 = -1
meas tran tr_in when v(in)=$&half rise=2
meas tran tr_out when v(out)=$&half rise=2
meas tran tf_in when v(in)=$&half fall=2
meas tran tf_out when v(out)=$&half fall=2
meas tran t10 when v(out)=$&lo10 rise=2
meas tran t90 when v(out)=$&hi90 rise=2
if tend < 0 or tr_in < 0 or tr_out < 0 or tf_in < 0 or tf_out < 0 or t10 < 0 or t90 < 0
  let fails = fails + 1
else
  let delay_rise_ps = (tr_out - tr_in)*1e12
  let delay_fall_ps = (tf_out - tf_in)*1e12
  let edge_rise_ps = (t90 - t10)*1e12
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "edge_rise_ps = $&edge_rise_ps"
end
echo "failed_measures = $&fails"
.endc
.end
