d2s bench: duty cycle, delay, power and parking at 4 GHz
.include spice/d2s.sp
.include spice/div2.sp
.include spice/div58.sp

* SUPPLIES AND CONTROLS
.param fin=4e9 swing=0.35 tpark=5.5n
Vdd vdd 0 {vdd}
Vd2s vdd_d2s 0 {vdd}
Ven en 0 pwl(0 {vdd} {tpark} {vdd} {tpark+25p} 0)
Vrst rst 0 0
Vsel sel 0 {vdd}

* RING PHASES
* Each phase is a sine from vdd down by the ring's swing, behind 500 ohm, about the delay cell's load resistance.
Vp sp 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 0)
Vn sn 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 180)
Rp sp inp 500
Rn sn inn 500

* DUT AND LOADS
Xd2s inp inn out en vdd_d2s 0 d2s
Cload out 0 20f
Xdiv2 out rst half vdd 0 div2
Xdiv58 half rst sel sel fb vdd 0 div58
* With en high the d2s rests at its trip point, and the dividers behind a mid-rail clock have no clean
* operating point at ff, so the clock starts low.
.ic v(out)=0

* Nodes between two off devices have almost no conductance at -40 C, so the operating point needs a 10 Gohm
* shunt on every node.
.options method=trap interp rshunt=1e10
.control

* NOMINAL SWING WITH PARKING
destroy all
set ran = 0
tran 1p 7n
if time[length(time)-1] >= 6.99e-9
  set ran = 1
end
if $ran = 0
  echo error: run stopped early
  quit 1
end
meas tran v_dd find v(vdd) at=1n
let half = v_dd/2
meas tran i_run avg i(Vd2s) from=3n to=5n
meas tran i_park avg i(Vd2s) from=6.5n to=7n
meas tran park_max max v(out) from=6n to=7n
let vdiff = v(inp) - v(inn)
let t_in = -1
let t_out = -1
let t_inf = -1
let t_outf = -1
let t_r1 = -1
let t_f1 = -1
let t_r5 = -1
meas tran t_in when vdiff=0 rise=1 td=4n
meas tran t_out when v(out)=$&half rise=1 td=$&t_in
meas tran t_inf when vdiff=0 fall=1 td=4n
meas tran t_outf when v(out)=$&half fall=1 td=$&t_inf
meas tran t_r1 when v(out)=$&half rise=1 td=3n
meas tran t_f1 when v(out)=$&half fall=1 td=$&t_r1
meas tran t_r5 when v(out)=$&half rise=5 td=3n
if t_in < 0 or t_out < 0 or t_inf < 0 or t_outf < 0 or t_r1 < 0 or t_f1 < 0 or t_r5 < 0
  echo error: an edge was not found
  quit 1
end

* EVERY INPUT CYCLE GIVES ONE OUTPUT CYCLE
let i0 = floor(3e-9/1e-12)
let i1 = floor(5e-9/1e-12)
let high = v(out)[i0,i1] gt half
let m = length(high)
let rises = floor(mean((high[1,m-1] - high[0,m-2]) gt 0.5)*(m-1) + 0.5)
if rises <> 8
  echo error: out rose $&rises times in 8 input cycles
  quit 1
end
let duty_pct = 100*(t_f1 - t_r1)/((t_r5 - t_r1)/4)
let delay_rise_ps = (t_out - t_in)*1e12
let delay_fall_ps = (t_outf - t_inf)*1e12
let power_uw = -i_run*v_dd*1e6
let park_na = abs(i_park)*1e9
let park_out_mv = park_max*1e3
echo duty_pct = $&duty_pct
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo power_uw = $&power_uw
echo park_na = $&park_na
echo park_out_mv = $&park_out_mv

* SWING ENDS
foreach sw 0.25 0.5
  alterparam swing = $sw
  alterparam tpark = 10e-9
  reset
  destroy all
  set ran = 0
  tran 1p 5n
  if time[length(time)-1] >= 4.99e-9
    set ran = 1
  end
  if $ran = 0
    echo error: run stopped early at swing $sw
    quit 1
  end
  meas tran v_dd find v(vdd) at=1n
  let half = v_dd/2
  let t_r1 = -1
  let t_f1 = -1
  let t_r5 = -1
  meas tran t_r1 when v(out)=$&half rise=1 td=3n
  meas tran t_f1 when v(out)=$&half fall=1 td=$&t_r1
  meas tran t_r5 when v(out)=$&half rise=5 td=3n
  if t_r1 < 0 or t_f1 < 0 or t_r5 < 0
    echo error: an edge was not found at swing $sw
    quit 1
  end
  let i0 = floor(3e-9/1e-12)
  let i1 = floor(5e-9/1e-12)
  let high = v(out)[i0,i1] gt half
  let m = length(high)
  let rises = floor(mean((high[1,m-1] - high[0,m-2]) gt 0.5)*(m-1) + 0.5)
  if rises <> 8
    echo error: out rose $&rises times in 8 input cycles at swing $sw
    quit 1
  end
  let duty_pct = 100*(t_f1 - t_r1)/((t_r5 - t_r1)/4)
  if $sw = 0.25
    echo duty_swing250_pct = $&duty_pct
  else
    echo duty_swing500_pct = $&duty_pct
  end
end
.endc
.end
