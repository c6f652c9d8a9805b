pfd bench: reference and feedback through refbuf, both pumps and lock_det as load

.include spice/refbuf.sp
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lock_det.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 0.4
Ven en 0 {vdd}
Vhi hi 0 {vdd}

* CLOCKS THROUGH 100 OHM
* fb offset by cycle: 0, 0, +20, -20, +60, -60 ps (positive is fb lagging), then no fb edge
* in the last cycle, so up stays high until rst clears it
Vref rsrc 0 PWL(0 0 1000p 0 1025p {vdd} 3000p {vdd} 3025p 0 5000p 0 5025p {vdd} 7000p
+ {vdd} 7025p 0 9000p 0 9025p {vdd} 11000p {vdd} 11025p 0 13000p 0 13025p {vdd} 15000p {vdd}
+ 15025p 0 17000p 0 17025p {vdd} 19000p {vdd} 19025p 0 21000p 0 21025p {vdd} 23000p {vdd}
+ 23025p 0 25000p 0 25025p {vdd} 27000p {vdd} 27025p 0)
Vfb fsrc 0 PWL(0 0 1000p 0 1025p {vdd} 3000p {vdd} 3025p 0 5000p 0 5025p {vdd} 7000p {vdd}
+ 7025p 0 9020p 0 9045p {vdd} 11020p {vdd} 11045p 0 12980p 0 13005p {vdd} 14980p {vdd}
+ 15005p 0 17060p 0 17085p {vdd} 19060p {vdd} 19085p 0 20940p 0 20965p {vdd} 22940p {vdd}
+ 22965p 0)
Vrst rsrc2 0 PWL(0 0 26000p 0 26025p {vdd} 26500p {vdd} 26525p 0)
Rrst rsrc2 rst 100
Rref rsrc refin 100
Rfb fsrc fbin 100
Xrbuf refin ref vdd vss refbuf
Xfbuf fbin fb vdd vss refbuf

* PFD AND LOCK DETECTOR
Xpfd ref fb rst up upb dn dnb vdd vss pfd
Xld up dn ref fb early late vdd vss lock_det

* BOTH PUMPS AT MID CODE
Xcp1 up upb dn dnb vss vss vss vss vss hi vbn vctrl en vdd vss cp
Xcp2 up upb dn dnb vss vss vss vss vss hi vbn vbp en vdd vss cp
C1 vctrl vdd 12p
C2 vbp vdd 12p
.ic v(vctrl)=0.325 v(vbp)=0.325

* A 1 Gohm shunt on every node lets the operating point converge with the flip-flops' loops.
.options method=trap rshunt=1e9
.tran 1p 28n 0 1p
.control
run
let fails = 0
let half = v(vdd)[0]/2
let tend = -1
meas tran tend find time at=28n
if tend < 0
  let fails = fails + 1
end
let k = 1
while k < 6
  let t0 = 4n*k + 0.5n
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  meas tran upr when v(up)=$&half rise=1 td=$&t0
  meas tran upf when v(up)=$&half fall=1 td=$&t0
  meas tran dnr when v(dn)=$&half rise=1 td=$&t0
  meas tran dnf when v(dn)=$&half fall=1 td=$&t0
  let ok = 1
  if upr < 0 or upf < 0 or dnr < 0 or dnf < 0
    let fails = fails + 1
    let ok = 0
  end
  let upw = (upf-upr)*1e12
  let dnw = (dnf-dnr)*1e12
  if k = 1 and ok = 1
    let rr = -1
    let rf = -1
    let refr = -1
    meas tran rr when v(xpfd.rsti)=$&half rise=1 td=$&t0
    meas tran rf when v(xpfd.rsti)=$&half fall=1 td=$&t0
    meas tran refr when v(ref)=$&half rise=1 td=$&t0
    if rr < 0 or rf < 0 or refr < 0 or ok = 0
      let fails = fails + 1
      let ok = 0
    end
  end
  if k = 1 and ok = 1
    let rw = (rf-rr)*1e12
    let ref_up = (upr-refr)*1e12
    echo "reset_ps = $&rw"
    echo "ref_to_up_ps = $&ref_up"
    echo "up_ps_0 = $&upw"
    echo "dn_ps_0 = $&dnw"
  end
  if k = 2 and ok = 1
    echo "up_ps_lag20 = $&upw"
    echo "dn_ps_lag20 = $&dnw"
  end
  if k = 3 and ok = 1
    echo "up_ps_lead20 = $&upw"
    echo "dn_ps_lead20 = $&dnw"
  end
  if k = 4 and ok = 1
    echo "up_ps_lag60 = $&upw"
    echo "dn_ps_lag60 = $&dnw"
  end
  if k = 5 and ok = 1
    echo "up_ps_lead60 = $&upw"
    echo "dn_ps_lead60 = $&dnw"
  end
  let k = k + 1
end

* RESET INPUT
* A cleared up can read a few nV below zero, so the unset mark is -1 V and not any negative value.
let upset = -1
let upclr = -1
meas tran upset find v(up) at=25900p
meas tran upclr find v(up) at=27500p
if upset < -0.5 or upclr < -0.5
  let fails = fails + 1
else
  let rst_ok = 0
  if upset > half and upclr < half
    let rst_ok = 1
  end
  echo "rst_clears_up = $&rst_ok"
end
echo "failed_measures = $&fails"
.endc
.end
