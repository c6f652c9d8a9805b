cp start bench: both pumps at their product units from standby, with their supply current in standby
.include spice/refbuf.sp
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lock_det.sp

* SETTINGS
* Both pumps at unit 3 and 6 (icp1 and icp2), vbn at a lock-like 0.29 V, every code at 63, the
* clocks low, the pfd in reset and both outputs held at vdd - 0.33 V. The operating point is
* taken with en high for the final levels, then the run starts from standby and raises en at 3 ns.
.param u1=3 u2=6 vbias=0.29 en0=1 dlo=0.33 dhi=0.33 rhold=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 {vbias}
Ven en 0 PWL(0 {vdd*en0} 3n {vdd*en0} 3.025n {vdd})
Vrst rst 0 {vdd}

* CODES
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 {vdd}

* CLOCKS HELD LOW THROUGH 100 OHM
Vref rsrc 0 0
Vfb fsrc 0 0
Rref rsrc refin 100
Rfb fsrc fbin 100
Xrbuf refin ref vdd vss refbuf
Xfbuf fbin fb vdd vss refbuf

* PFD AND LOCK DETECTOR
Xpfd ref fb rst up upb dn dnb vdd vss pfd
Xld up dn ref fb early late vdd vss lock_det

* PUMPS INTO 12 PF, ONE AT EACH END OF THE SPAN
* The pumps run from their own supply source, so their draw can be read apart.
Vddcp vddcp 0 {vdd}
Xcp1 up upb dn dnb c0 c1 c2 c3 c4 c5 vbn outlo en vddcp vss cp unit={u1}
Xcp2 up upb dn dnb c0 c1 c2 c3 c4 c5 vbn outhi en vddcp vss cp unit={u2}
Clo outlo vdd 12p
Chi outhi vdd 12p
.ic v(outlo)={vdd-dlo} v(outhi)={vdd-dhi}
* Both outputs are held through 1 ohm, in the operating point too.
Vhold hold 0 {vdd-0.33}
Rhlo outlo hold {rhold}
Rhhi outhi hold {rhold}

* A 1 Gohm shunt on every node lets the operating point converge with the flip-flops' loops.
* Gear, not trap: trap at xmu 0.4 stopped on en's edge at ff, and on the first clock edge at tt
* with a 20 ps step, while gear runs through both.
.options method=gear rshunt=1e9
.tran 2p 45n 0 20p
.control
* FINAL LEVELS
* From the operating point with en high.
op
let pd1f = v(xcp1.pd)
let nb1f = v(xcp1.nb)
let pd2f = v(xcp2.pd)
let nb2f = v(xcp2.nb)
let vddf = v(vdd)
set pd1f = "$&pd1f"
set nb1f = "$&nb1f"
set pd2f = "$&pd2f"
set nb2f = "$&nb2f"
set vddf = "$&vddf"

* From standby, en rising at 3 ns.
alterparam en0=0
reset
tran 2p 45n 0 20p

* START FIGURES
* Each gate is settled once it stays within 1% of its final drive: vdd - pd for the pmos
* legs, nb for the nmos legs. Time runs from the middle of en's edge.
let fails = 0
let tend_start = -1
meas tran tend_start find time at=45n
if tend_start < 0
  let fails = fails + 1
end
let isb = 1
meas tran isb avg i(vddcp) from=1n to=3n
if isb = 1
  let fails = fails + 1
end
let e_pd1 = abs(v(xcp1.pd) - $pd1f) - 0.01*($vddf - $pd1f)
let e_nb1 = abs(v(xcp1.nb) - $nb1f) - 0.01*$nb1f
let e_pd2 = abs(v(xcp2.pd) - $pd2f) - 0.01*($vddf - $pd2f)
let e_nb2 = abs(v(xcp2.nb) - $nb2f) - 0.01*$nb2f
let t_settle = 3n
foreach node e_pd1 e_nb1 e_pd2 e_nb2
  let err = $node
  let t_in = -1
  meas tran t_in when err=0 cross=last
  if t_in < 0
    let fails = fails + 1
  end
  if err[length(err)-1] > 0
    let fails = fails + 1
  end
  if t_in > t_settle
    let t_settle = t_in
  end
end
if fails = 0
  let start = 1e9*(t_settle - 3.0125n)
  let standby = -1e6*isb
  echo "start_ns = $&start"
  echo "standby_ua = $&standby"
end
echo "failed_measures = $&fails"
.endc
.end
