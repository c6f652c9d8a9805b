cp bench: both pumps into 12 pF at the two ends of the control span
.include spice/refbuf.sp
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lock_det.sp

* SETTINGS
* Codes and phase errors are stepped at unit 1 with vbn 0.4 V. The pumps' start from standby
* and their standby current run in the cp_start bench.
.param u1=1 u2=1 vbias=0.4 full=0 en0=1 clr=0 clk=1 dlo=0.5 dhi=0.25

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 {vbias}
Ven en 0 PWL(0 {vdd*en0} 3n {vdd*en0} 3.025n {vdd})
Vrst rst 0 {vdd*clr}

* CODES
* by cycle: 32 settle, 32 up, 32 dn, 1 up, 1 dn, 63 up, 63 dn, then 32 at zero phase error
Vc0 c0 0 PWL(0 {vdd*full} 11000p {vdd*full} 11025p {vdd} 27000p {vdd} 27025p {vdd*full})
Vc1 c1 0 PWL(0 {vdd*full} 19000p {vdd*full} 19025p {vdd} 27000p {vdd} 27025p {vdd*full})
Vc2 c2 0 PWL(0 {vdd*full} 19000p {vdd*full} 19025p {vdd} 27000p {vdd} 27025p {vdd*full})
Vc3 c3 0 PWL(0 {vdd*full} 19000p {vdd*full} 19025p {vdd} 27000p {vdd} 27025p {vdd*full})
Vc4 c4 0 PWL(0 {vdd*full} 19000p {vdd*full} 19025p {vdd} 27000p {vdd} 27025p {vdd*full})
Vc5 c5 0 PWL(0 {vdd} 11000p {vdd} 11025p {vdd*full} 19000p {vdd*full} 19025p {vdd})

* CLOCKS THROUGH 100 OHM
* fb offset by cycle: 0, +600, -600, +600, -600, +600, -600, 0, 0, 0, 0 ps (positive is fb lagging)
Vref rsrc 0 PWL(0 0 1000p 0 1025p {vdd*clk} 3000p {vdd*clk} 3025p 0 5000p 0 5025p {vdd*clk} 7000p
+ {vdd*clk} 7025p 0 9000p 0 9025p {vdd*clk} 11000p {vdd*clk} 11025p 0 13000p 0 13025p {vdd*clk} 15000p {vdd*clk}
+ 15025p 0 17000p 0 17025p {vdd*clk} 19000p {vdd*clk} 19025p 0 21000p 0 21025p {vdd*clk} 23000p {vdd*clk}
+ 23025p 0 25000p 0 25025p {vdd*clk} 27000p {vdd*clk} 27025p 0 29000p 0 29025p {vdd*clk} 31000p {vdd*clk}
+ 31025p 0 33000p 0 33025p {vdd*clk} 35000p {vdd*clk} 35025p 0 37000p 0 37025p {vdd*clk} 39000p {vdd*clk}
+ 39025p 0 41000p 0 41025p {vdd*clk} 43000p {vdd*clk} 43025p 0)
Vfb fsrc 0 PWL(0 0 1000p 0 1025p {vdd*clk} 3000p {vdd*clk} 3025p 0 5600p 0 5625p {vdd*clk} 7600p {vdd*clk}
+ 7625p 0 8400p 0 8425p {vdd*clk} 10400p {vdd*clk} 10425p 0 13600p 0 13625p {vdd*clk} 15600p {vdd*clk}
+ 15625p 0 16400p 0 16425p {vdd*clk} 18400p {vdd*clk} 18425p 0 21600p 0 21625p {vdd*clk} 23600p {vdd*clk}
+ 23625p 0 24400p 0 24425p {vdd*clk} 26400p {vdd*clk} 26425p 0 29000p 0 29025p {vdd*clk} 31000p {vdd*clk}
+ 31025p 0 33000p 0 33025p {vdd*clk} 35000p {vdd*clk} 35025p 0 37000p 0 37025p {vdd*clk} 39000p {vdd*clk}
+ 39025p 0 41000p 0 41025p {vdd*clk} 43000p {vdd*clk} 43025p 0)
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

* RING TAIL DEVICE AT THE SAME VBN
* One tail of the delay cell (32 fins, 40 nm) with its drain at 0.2 V, for the pump-to-tail ratio.
Vtail tdrain 0 0.2
Ntail tdrain vbn 0 0 nmos_slvt nfin=32 l=40n

* A 1 Gohm shunt on every node lets the operating point converge with the flip-flops' loops.
* The outputs' current is read from the capacitors themselves. A 0 V meter in series with each
* 12 pF output left no step that converged after the edges at 11.0 ns at ss and -40 C, with
* trap at xmu 0.4; without the meters the same deck ran past 15 ns. Gear, not trap: in the second
* run trap at xmu 0.4 stopped on en's edge at ff, and on the first clock edge at tt with a 20 ps
* step, while gear runs through both.
.options method=gear rshunt=1e9 trtol=0.02
* A 5 ps step cap, with trtol at 0.02 so that the truncation error cuts the step at each edge and
* flat stretches run at the cap: a third of the 1 ps cap's CPU, with every current within 0.06% and
* the net charge at zero phase error within 0.003 fC a cycle of it at the four crossings. The 5 ps
* cap alone moved that charge by up to 0.025 fC a cycle, and a 2 ps cap stopped at 16.4 ns at ss
* with R and C -20%.
.tran 5p 45n 0 5p
.control
save all @clo[i] @chi[i]
run
let fails = 0
let tend = -1
meas tran tend find time at=45n
if tend < 0
  let fails = fails + 1
end
let itail = 1
meas tran itail find i(vtail) at=2n
if itail = 1
  let fails = fails + 1
end

* PUMP CURRENTS
* averaged from 250 to 550 ps after the edge that opens the pulse
let i_mid_sink_lo = 1
meas tran i_mid_sink_lo avg @clo[i] from=5250p to=5550p
if i_mid_sink_lo = 1
  let fails = fails + 1
end
let i_mid_sink_hi = 1
meas tran i_mid_sink_hi avg @chi[i] from=5250p to=5550p
if i_mid_sink_hi = 1
  let fails = fails + 1
end
let i_mid_source_lo = 1
meas tran i_mid_source_lo avg @clo[i] from=8650p to=8950p
if i_mid_source_lo = 1
  let fails = fails + 1
end
let i_mid_source_hi = 1
meas tran i_mid_source_hi avg @chi[i] from=8650p to=8950p
if i_mid_source_hi = 1
  let fails = fails + 1
end
let i_unit_sink_lo = 1
meas tran i_unit_sink_lo avg @clo[i] from=13250p to=13550p
if i_unit_sink_lo = 1
  let fails = fails + 1
end
let i_unit_sink_hi = 1
meas tran i_unit_sink_hi avg @chi[i] from=13250p to=13550p
if i_unit_sink_hi = 1
  let fails = fails + 1
end
let i_unit_source_lo = 1
meas tran i_unit_source_lo avg @clo[i] from=16650p to=16950p
if i_unit_source_lo = 1
  let fails = fails + 1
end
let i_unit_source_hi = 1
meas tran i_unit_source_hi avg @chi[i] from=16650p to=16950p
if i_unit_source_hi = 1
  let fails = fails + 1
end
let i_full_sink_lo = 1
meas tran i_full_sink_lo avg @clo[i] from=21250p to=21550p
if i_full_sink_lo = 1
  let fails = fails + 1
end
let i_full_sink_hi = 1
meas tran i_full_sink_hi avg @chi[i] from=21250p to=21550p
if i_full_sink_hi = 1
  let fails = fails + 1
end
let i_full_source_lo = 1
meas tran i_full_source_lo avg @clo[i] from=24650p to=24950p
if i_full_source_lo = 1
  let fails = fails + 1
end
let i_full_source_hi = 1
meas tran i_full_source_hi avg @chi[i] from=24650p to=24950p
if i_full_source_hi = 1
  let fails = fails + 1
end

* NET CHARGE OVER THREE CYCLES AT ZERO PHASE ERROR
let icp_supply = 1
meas tran icp_supply avg i(vddcp) from=32500p to=44500p
if icp_supply = 1
  let fails = fails + 1
end
let q_lo = 1
meas tran q_lo integ @clo[i] from=32500p to=44500p
if q_lo = 1
  let fails = fails + 1
end
let q_hi = 1
meas tran q_hi integ @chi[i] from=32500p to=44500p
if q_hi = 1
  let fails = fails + 1
end

* FIGURES
* Sourced current flows from the pump into the capacitor and reads positive.
if fails = 0
  let unit_sink = -1e6*i_unit_sink_lo
  let unit_source = 1e6*i_unit_source_lo
  let mid_sink_lo = -1e6*i_mid_sink_lo
  let mid_source_lo = 1e6*i_mid_source_lo
  let mid_sink_hi = -1e6*i_mid_sink_hi
  let mid_source_hi = 1e6*i_mid_source_hi
  let full_sink_lo = -1e6*i_full_sink_lo
  let full_source_lo = 1e6*i_full_source_lo
  let full_sink_hi = -1e6*i_full_sink_hi
  let full_source_hi = 1e6*i_full_source_hi
  let mis_lo = 200*(mid_source_lo-mid_sink_lo)/(mid_source_lo+mid_sink_lo)
  let mis_hi = 200*(mid_source_hi-mid_sink_hi)/(mid_source_hi+mid_sink_hi)
  let misf_lo = 200*(full_source_lo-full_sink_lo)/(full_source_lo+full_sink_lo)
  let misf_hi = 200*(full_source_hi-full_sink_hi)/(full_source_hi+full_sink_hi)
  let qc_lo = 1e15*q_lo/3
  let qc_hi = 1e15*q_hi/3
  let off_lo = 1e12*q_lo/3/(1e-6*mid_sink_lo)
  let off_hi = 1e12*q_hi/3/(1e-6*mid_sink_hi)
  let tail_ua = -1e6*itail
  let ratio = mid_sink_lo/tail_ua
  echo "unit_sink_ua = $&unit_sink"
  echo "unit_source_ua = $&unit_source"
  echo "mid_sink_low_ua = $&mid_sink_lo"
  echo "mid_source_low_ua = $&mid_source_lo"
  echo "mid_sink_high_ua = $&mid_sink_hi"
  echo "mid_source_high_ua = $&mid_source_hi"
  echo "full_sink_low_ua = $&full_sink_lo"
  echo "full_source_low_ua = $&full_source_lo"
  echo "full_sink_high_ua = $&full_sink_hi"
  echo "full_source_high_ua = $&full_source_hi"
  echo "mismatch_mid_low_pct = $&mis_lo"
  echo "mismatch_mid_high_pct = $&mis_hi"
  echo "mismatch_full_low_pct = $&misf_lo"
  echo "mismatch_full_high_pct = $&misf_hi"
  echo "charge_per_cycle_low_fc = $&qc_lo"
  echo "charge_per_cycle_high_fc = $&qc_hi"
  echo "offset_low_ps = $&off_lo"
  echo "offset_high_ps = $&off_hi"
  let pwr = -1e6*icp_supply*v(vdd)[0]/2
  echo "power_per_pump_uw = $&pwr"
  echo "ring_tail_ua = $&tail_ua"
  echo "mid_to_tail_ratio = $&ratio"
end
echo "failed_measures = $&fails"
.endc
.end
