hold bench: preset settling into 12 pF, then 20 us of standby
.include spice/hold.sp
.include spice/cp.sp
.include spice/bias_gen.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbnb vbnb 0 0.4
Vlo lo 0 0
Vhi hi 0 {vdd}

* CONTROLS THROUGH 100 OHM
* preset from 0 to 200 ns, en low (standby) from 300 ns on
Vpre psrc 0 PWL(0 {vdd} 200n {vdd} 200.025n 0)
Ven esrc 0 PWL(0 {vdd} 300n {vdd} 300.025n 0)
Rpre psrc preset 100
Ren esrc en 100

* HOLD WITH ITS LOADS
* The integral pump (idle) and the bias generator's input sit on vctrl, as in the loop.
Xhold vctrl en preset vdd vss hold
Xcp1 lo hi lo hi lo lo lo lo lo hi vbnb vctrl en vdd vss cp
Xbias vctrl vbp vbn en vdd vss bias_gen

* RUN-MODE LEAKAGE
* A second hold block in run mode with vctrl held at the loop's lock value, for the DC current
* that it draws from vctrl. It has no load of its own, so its meter reads only the block.
Vfix vfix 0 {vdd-0.33}
Vmrun vfix vrun 0
Xrun vrun hi lo vdd vss hold
.ic v(xhold.inner)={vdd-0.55} v(vctrl)={vdd-0.55}

.options method=trap
.tran 0.1n 20.3u 0 0.5n
.control
* RUN-MODE LEAKAGE
* The op solves the run-mode block with C1 open, so i(vmrun) is its DC draw from vctrl. It runs
* first, because vectors made after it would land in its plot. A failed op leaves no vector of
* length one, so the length is checked.
set runfail = 1
op
let nrun = length(i(vmrun))
if nrun = 1
  let run_leak = i(vmrun)*1e9
  echo "run_mode_leak_na = $&run_leak"
  set runfail = 0
end

run
let fails = $runfail
let tend = -1
meas tran tend find time at=20.3u
if tend < 0
  let fails = fails + 1
end

* PRESET SETTLING
let vset = 1
meas tran vset find v(xhold.inner) at=195n
let target = v(vdd)[0] - 0.375
let lo2 = vset - 2m
let tset = -1
meas tran tset when v(xhold.inner)=$&lo2 rise=1
if vset = 1 or tset < 0
  let fails = fails + 1
end

* STANDBY DROOP
let v0 = 1
let v1 = 1
let b1 = 1
meas tran v0 find v(xhold.inner) at=300.3n
meas tran v1 find v(xhold.inner) at=20.3u
meas tran b1 find v(vctrl) at=20.3u
if v0 = 1 or v1 = 1 or b1 = 1
  let fails = fails + 1
end

if fails = 0
  let tset_ns = tset*1e9
  let tap_err = 1e3*(vset - target)
  let droop = 1e3*(v1 - v0)
  let leak = 12p*(v1 - v0)/20u*1e9
  let boff = 1e3*(b1 - v1)
  echo "preset_settle_2mv_ns = $&tset_ns"
  echo "preset_tap_error_mv = $&tap_err"
  echo "standby_droop_mv = $&droop"
  echo "standby_leak_na = $&leak"
  echo "buffer_offset_mv = $&boff"
end
echo "failed_measures = $&fails"
.endc
.end
