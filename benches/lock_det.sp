lock_det bench: fb lagging and leading by 30, 60 and 200 ps
.include spice/refbuf.sp
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lock_det.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 0.4
Ven en 0 {vdd}
Vrst rst 0 0
Vhi hi 0 {vdd}

* CLOCKS THROUGH 100 OHM
* fb offset by cycle: 0, 0, +30, -30, +60, -60, +200, -200, 0 ps (positive is fb lagging)
Vref rsrc 0 PWL(0 0 1000p 0 1025p {vdd} 3000p {vdd} 3025p 0 5000p 0 5025p {vdd} 7000p
+ {vdd} 7025p 0 9000p 0 9025p {vdd} 11000p {vdd} 11025p 0 13000p 0 13025p {vdd} 15000p {vdd}
+ 15025p 0 17000p 0 17025p {vdd} 19000p {vdd} 19025p 0 21000p 0 21025p {vdd} 23000p {vdd}
+ 23025p 0 25000p 0 25025p {vdd} 27000p {vdd} 27025p 0 29000p 0 29025p {vdd} 31000p {vdd}
+ 31025p 0 33000p 0 33025p {vdd} 35000p {vdd} 35025p 0)
Vfb fsrc 0 PWL(0 0 1000p 0 1025p {vdd} 3000p {vdd} 3025p 0 5000p 0 5025p {vdd} 7000p {vdd}
+ 7025p 0 9030p 0 9055p {vdd} 11030p {vdd} 11055p 0 12970p 0 12995p {vdd} 14970p {vdd}
+ 14995p 0 17060p 0 17085p {vdd} 19060p {vdd} 19085p 0 20940p 0 20965p {vdd} 22940p {vdd}
+ 22965p 0 25200p 0 25225p {vdd} 27200p {vdd} 27225p 0 28800p 0 28825p {vdd} 30800p {vdd}
+ 30825p 0 33000p 0 33025p {vdd} 35000p {vdd} 35025p 0)
Rref rsrc refin 100
Rfb fsrc fbin 100
Xrbuf refin ref vdd vss refbuf
Xfbuf fbin fb vdd vss refbuf

* PFD, BOTH PUMPS AND THE DETECTOR
Xpfd ref fb rst up upb dn dnb vdd vss pfd
Xcp1 up upb dn dnb vss vss vss vss vss hi vbn vctrl en vdd vss cp
Xcp2 up upb dn dnb vss vss vss vss vss hi vbn vbp en vdd vss cp
C1 vctrl vdd 12p
C2 vbp vdd 12p
.ic v(vctrl)={vdd-0.375} v(vbp)={vdd-0.375}
Xld up dn ref fb early late vdd vss lock_det

* A 1 Gohm shunt on every node lets the operating point converge with the flip-flops' loops.
.options method=trap rshunt=1e9
.tran 1p 36n 0 1p
.control
run
let fails = 0
let half = v(vdd)[0]/2
let tend = -1
meas tran tend find time at=36n
if tend < 0
  let fails = fails + 1
end

* FLAGS
* The flags of a cycle are read 100 ps before the next reference edge.
let e = -1
let l = -1
meas tran e find v(early) at=12900p
meas tran l find v(late) at=12900p
if e < 0 or l < 0
  let fails = fails + 1
else
  let eb = 0
  let lb = 0
  if e > half
    let eb = 1
  end
  if l > half
    let lb = 1
  end
  echo "early_lag30 = $&eb"
  echo "late_lag30 = $&lb"
end
let e = -1
let l = -1
meas tran e find v(early) at=16900p
meas tran l find v(late) at=16900p
if e < 0 or l < 0
  let fails = fails + 1
else
  let eb = 0
  let lb = 0
  if e > half
    let eb = 1
  end
  if l > half
    let lb = 1
  end
  echo "early_lead30 = $&eb"
  echo "late_lead30 = $&lb"
end
let e = -1
let l = -1
meas tran e find v(early) at=20900p
meas tran l find v(late) at=20900p
if e < 0 or l < 0
  let fails = fails + 1
else
  let eb = 0
  let lb = 0
  if e > half
    let eb = 1
  end
  if l > half
    let lb = 1
  end
  echo "early_lag60 = $&eb"
  echo "late_lag60 = $&lb"
end
let e = -1
let l = -1
meas tran e find v(early) at=24900p
meas tran l find v(late) at=24900p
if e < 0 or l < 0
  let fails = fails + 1
else
  let eb = 0
  let lb = 0
  if e > half
    let eb = 1
  end
  if l > half
    let lb = 1
  end
  echo "early_lead60 = $&eb"
  echo "late_lead60 = $&lb"
end
let e = -1
let l = -1
meas tran e find v(early) at=28900p
meas tran l find v(late) at=28900p
if e < 0 or l < 0
  let fails = fails + 1
else
  let eb = 0
  let lb = 0
  if e > half
    let eb = 1
  end
  if l > half
    let lb = 1
  end
  echo "early_lag200 = $&eb"
  echo "late_lag200 = $&lb"
end
let e = -1
let l = -1
meas tran e find v(early) at=32900p
meas tran l find v(late) at=32900p
if e < 0 or l < 0
  let fails = fails + 1
else
  let eb = 0
  let lb = 0
  if e > half
    let eb = 1
  end
  if l > half
    let lb = 1
  end
  echo "early_lead200 = $&eb"
  echo "late_lead200 = $&lb"
end
echo "failed_measures = $&fails"
.endc
.end
