div2 bench: division at 4 GHz, reset hold, release latency and highest good frequency
.include spice/d2s.sp
.include spice/div2.sp
.include spice/div58.sp

* SUPPLIES AND CONTROLS
.param part=0 fin=4e9 swing=0.35 trel=2.0625n
Vdd vdd 0 {vdd}
Vdiv2 vdd_div2 0 {vdd}
Ven en 0 {vdd}
Vsel sel 0 {vdd}
* rst falls a quarter period after a ring edge, as the control logic releases it
* The logic cell that drives rst is 1 kohm with 2 fF of wire. 100 ohm on bare gates made a 0.2 ps node that
* stalled the trapezoidal steps at ff.
Vrel rel 0 pwl(0 {vdd} {trel} {vdd} {trel+25p} 0)
Rrel rel rst 1k
Cw_rst rst 0 2f

* RING PHASES
* Each phase is a sine from vdd down by the ring's swing, behind 500 ohm, about the delay cell's load resistance.
Vp sp 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 0)
Vn sn 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 180)
Rp sp inp 500
Rn sn inn 500

* CHAIN FROM THE RING
.if (part == 0)
Xd2s inp inn clk en vdd 0 d2s
Cload clk 0 20f
Xdiv2 clk rst half vdd_div2 0 div2
Xdiv58 half rst sel sel fb vdd 0 div58
* With en high the d2s rests at its trip point, and the dividers behind a mid-rail clock have no clean
* operating point at ff, so the clock starts low.
.ic v(clk)=0
.else

* DIRECT CLOCK
* An inverter sized like the d2s driver gives div2 a real edge beyond the d2s's own limit.
Vck ck0 0 pulse(0 {vdd} 0 {0.2/fin} {0.2/fin} {0.3/fin} {1/fin})
Rck ck0 ck1 100
Nmp1 ck2 ck1 vdd vdd pmos_lvt nfin=5 l=20n
Nmn1 ck2 ck1 0 0 nmos_lvt nfin=4 l=20n
Nmp2 dclk ck2 vdd vdd pmos_lvt nfin=14 l=20n
Nmn2 dclk ck2 0 0 nmos_lvt nfin=12 l=20n
Cdload dclk 0 20f
Xddiv2 dclk rst dhalf vdd 0 div2
Xddiv58 dhalf rst sel sel dfb vdd 0 div58
.endif

* Nodes between two off devices have almost no conductance at -40 C, so the operating point needs a 10 Gohm
* shunt on every node.
.options method=trap interp rshunt=1e10
.control

* RESET, RELEASE AND DIVISION AT 4 GHZ
destroy all
set ran = 0
tran 1p 11n
if time[length(time)-1] >= 10.99e-9
  set ran = 1
end
if $ran = 0
  echo error: run stopped early
  quit 1
end
meas tran v_dd find v(vdd) at=1n
let half_v = v_dd/2
meas tran hold_max max v(half) from=0.5n to=2n
meas tran i_div2 avg i(Vdiv2) from=3n to=11n
let t_rel = -1
let t_clk1 = -1
let t_out1 = -1
meas tran t_rel when v(rst)=$&half_v fall=1
meas tran t_clk1 when v(clk)=$&half_v rise=1 td=$&t_rel
meas tran t_out1 when v(half)=$&half_v rise=1 td=$&t_rel
if t_rel < 0 or t_clk1 < 0 or t_out1 < 0
  echo error: release edges not found
  quit 1
end
let latency_edges = floor((t_out1 - t_clk1)*4e9) + 1
let i0 = floor(3e-9/1e-12)
let i1 = floor(11e-9/1e-12)
let m = i1 - i0 + 1
let hc = v(clk)[i0,i1] gt half_v
let hh = v(half)[i0,i1] gt half_v
let clk_rises = floor(mean((hc[1,m-1] - hc[0,m-2]) gt 0.5)*(m-1) + 0.5)
let half_rises = floor(mean((hh[1,m-1] - hh[0,m-2]) gt 0.5)*(m-1) + 0.5)
let divides_4ghz = 0
if clk_rises = 32 and half_rises = 16
  let divides_4ghz = 1
end
let reset_hold_mv = hold_max*1e3
let power_uw = -i_div2*v_dd*1e6
echo divides_4ghz = $&divides_4ghz
echo latency_edges = $&latency_edges
echo reset_hold_mv = $&reset_hold_mv
echo power_uw = $&power_uw

* HIGHEST GOOD FREQUENCY
* Part 0 is the chain from the ring and part 1 the direct clock. Each point settles for 1 ns and then counts
* 16 input cycles. A clock or output is good when it has the right count of rises and reaches within 10% of
* each rail, and each sweep stops at its first failing point.
* Steps above 1 ps stall the solver at ff, so the step is capped there.
alterparam trel = 0.3e-9
set fmax_d2s = 0
set fmax_chain = 0
set fmax_div2 = 0
foreach part 0 1
  set going = 1
  set going_d2s = 1
  alterparam part = $part
  foreach f 5e9 6e9 7e9 8e9 10e9 12e9 14e9 16e9 20e9 24e9 28e9 32e9
    if $going = 1
      alterparam fin = $f
      reset
      let step_now = 1/$f/60
      if step_now > 1e-12
        let step_now = 1e-12
      end
      let stop_now = 1e-9 + 17/$f
      set tstep = $&step_now
      set tstop = $&stop_now
      destroy all
      set ran = 0
      tran $tstep $tstop
      if time[length(time)-1] >= 0.999*$tstop
        set ran = 1
      end
      if $ran = 0
        echo error: run stopped early at $f Hz
        quit 1
      end
      meas tran v_dd find v(vdd) at=0.2n
      let half_v = v_dd/2
      let i0 = floor(1e-9/$tstep)
      let m = floor(16/$f/$tstep)
      if $part = 0
        let wc = v(clk)[i0,i0+m-1]
        let wh = v(half)[i0,i0+m-1]
      else
        let wc = v(dclk)[i0,i0+m-1]
        let wh = v(dhalf)[i0,i0+m-1]
      end
      let hc = wc gt half_v
      let hh = wh gt half_v
      let clk_rises = floor(mean((hc[1,m-1] - hc[0,m-2]) gt 0.5)*(m-1) + 0.5)
      let half_rises = floor(mean((hh[1,m-1] - hh[0,m-2]) gt 0.5)*(m-1) + 0.5)
      let clk_full = (vecmax(wc) gt 0.9*v_dd) and (vecmin(wc) lt 0.1*v_dd)
      let half_full = (vecmax(wh) gt 0.9*v_dd) and (vecmin(wh) lt 0.1*v_dd)
      echo sweep part $part at $f Hz: $&clk_rises clock and $&half_rises output rises, full swing $&clk_full and $&half_full
      if $part = 0
        if clk_rises = 16 and clk_full = 1 and $going_d2s = 1
          set fmax_d2s = $f
        else
          set going_d2s = 0
        end
      end
      if half_rises = 8 and half_full = 1
        if $part = 0
          set fmax_chain = $f
        else
          set fmax_div2 = $f
        end
      else
        set going = 0
      end
    end
  end
end
let fmax_d2s_ghz = $fmax_d2s/1e9
let fmax_chain_ghz = $fmax_chain/1e9
let fmax_div2_ghz = $fmax_div2/1e9
echo fmax_d2s_ghz = $&fmax_d2s_ghz
echo fmax_chain_ghz = $&fmax_chain_ghz
echo fmax_div2_ghz = $&fmax_div2_ghz
.endc
.end
