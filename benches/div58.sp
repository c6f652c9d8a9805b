div58 bench: ratio and release latency for each sel, and highest good clock frequency
.include spice/d2s.sp
.include spice/div2.sp
.include spice/div58.sp

* SUPPLIES AND CONTROLS
.param part=0 fin=4e9 swing=0.35 trel=1.0625n fclk=2.5e9
Vdd vdd 0 {vdd}
Vdiv58 vdd_div58 0 {vdd}
Vhi hi 0 {vdd}
Ven en 0 {vdd}
* rst falls a quarter period after a ring edge, as the control logic releases it
* The logic cell that drives rst is 1 kohm with 2 fF of wire. 100 ohm on bare gates made a 0.2 ps node that
* stalled the trapezoidal steps at ff.
Vrel rel 0 pwl(0 {vdd} {trel} {vdd} {trel+25p} 0)
Rrel rel rst 1k
Cw_rst rst 0 2f

* RING PHASES
.if (part == 0)
* Each phase is a sine from vdd down by the ring's swing, behind 500 ohm, about the delay cell's load resistance.
Vp sp 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 0)
Vn sn 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 180)

* FOUR CHAINS FROM THE RING, ONE FOR EACH SEL
Rp0 sp inp0 500
Rn0 sn inn0 500
Xd2s0 inp0 inn0 clk0 en vdd 0 d2s
Cl0 clk0 0 20f
Xdiv2_0 clk0 rst half0 vdd 0 div2
Xdiv58_0 half0 rst 0 0 fb0 vdd 0 div58
Rp1 sp inp1 500
Rn1 sn inn1 500
Xd2s1 inp1 inn1 clk1 en vdd 0 d2s
Cl1 clk1 0 20f
Xdiv2_1 clk1 rst half1 vdd 0 div2
Xdiv58_1 half1 rst hi 0 fb1 vdd 0 div58
Rp2 sp inp2 500
Rn2 sn inn2 500
Xd2s2 inp2 inn2 clk2 en vdd 0 d2s
Cl2 clk2 0 20f
Xdiv2_2 clk2 rst half2 vdd 0 div2
Xdiv58_2 half2 rst 0 hi fb2 vdd 0 div58
Rp3 sp inp3 500
Rn3 sn inn3 500
Xd2s3 inp3 inn3 clk3 en vdd 0 d2s
Cl3 clk3 0 20f
Xdiv2_3 clk3 rst half3 vdd 0 div2
Xdiv58_3 half3 rst hi hi fb3 vdd_div58 0 div58
* With en high the d2s rests at its trip point, and the dividers behind a mid-rail clock have no clean
* operating point at ff, so the clocks start low.
.ic v(clk0)=0 v(clk1)=0 v(clk2)=0 v(clk3)=0

.else

* DIRECT CLOCK, ONE BUFFER FOR EACH SEL
* Inverters sized like div2's output buffer give div58 a real edge beyond the chain's own limit.
Vck ck0 0 pulse(0 {vdd} 0 {0.2/fclk} {0.2/fclk} {0.3/fclk} {1/fclk})
Rck0 ck0 cka0 100
Nmp10 ckb0 cka0 vdd vdd pmos_lvt nfin=2 l=20n
Nmn10 ckb0 cka0 0 0 nmos_lvt nfin=2 l=20n
Nmp20 dck0 ckb0 vdd vdd pmos_lvt nfin=4 l=20n
Nmn20 dck0 ckb0 0 0 nmos_lvt nfin=4 l=20n
Xd58_0 dck0 rst 0 0 dfb0 vdd 0 div58
Rck1 ck0 cka1 100
Nmp11 ckb1 cka1 vdd vdd pmos_lvt nfin=2 l=20n
Nmn11 ckb1 cka1 0 0 nmos_lvt nfin=2 l=20n
Nmp21 dck1 ckb1 vdd vdd pmos_lvt nfin=4 l=20n
Nmn21 dck1 ckb1 0 0 nmos_lvt nfin=4 l=20n
Xd58_1 dck1 rst hi 0 dfb1 vdd 0 div58
Rck2 ck0 cka2 100
Nmp12 ckb2 cka2 vdd vdd pmos_lvt nfin=2 l=20n
Nmn12 ckb2 cka2 0 0 nmos_lvt nfin=2 l=20n
Nmp22 dck2 ckb2 vdd vdd pmos_lvt nfin=4 l=20n
Nmn22 dck2 ckb2 0 0 nmos_lvt nfin=4 l=20n
Xd58_2 dck2 rst 0 hi dfb2 vdd 0 div58
Rck3 ck0 cka3 100
Nmp13 ckb3 cka3 vdd vdd pmos_lvt nfin=2 l=20n
Nmn13 ckb3 cka3 0 0 nmos_lvt nfin=2 l=20n
Nmp23 dck3 ckb3 vdd vdd pmos_lvt nfin=4 l=20n
Nmn23 dck3 ckb3 0 0 nmos_lvt nfin=4 l=20n
Xd58_3 dck3 rst hi hi dfb3 vdd 0 div58
.endif

* Nodes between two off devices have almost no conductance at -40 C, so the operating point needs a 10 Gohm
* shunt on every node.
.options method=trap interp rshunt=1e10
.control

* RATIO AND LATENCY FROM THE RING AT 4 GHZ
destroy all
set ran = 0
tran 1p 9.5n
if time[length(time)-1] >= 9.49e-9
  set ran = 1
end
if $ran = 0
  echo error: run stopped early
  quit 1
end
meas tran v_dd find v(vdd) at=0.5n
let half_v = v_dd/2
let t_rel = -1
meas tran t_rel when v(rst)=$&half_v fall=1
if t_rel < 0
  echo error: rst release not found
  quit 1
end
foreach k 0 1 2 3
  let t_c1 = -1
  let t_h1 = -1
  let t_f1 = -1
  let t_f2 = -1
  let fb_min = -1
  meas tran fb_min min v(fb$k) from=0.5n to=$&t_rel
  meas tran t_c1 when v(clk$k)=$&half_v rise=1 td=$&t_rel
  meas tran t_h1 when v(half$k)=$&half_v rise=1 td=$&t_rel
  meas tran t_f1 when v(fb$k)=$&half_v rise=1 td=$&t_rel
  meas tran t_f2 when v(fb$k)=$&half_v rise=2 td=$&t_rel
  if t_c1 < 0 or t_h1 < 0 or t_f1 < 0 or t_f2 < 0 or fb_min < 0
    echo error: edges not found for sel $k
    quit 1
  end
  let ratio = (t_f2 - t_f1)*4e9
  let latency_ring = floor((t_f1 - t_c1)*4e9) + 1
  let latency_div58 = floor((t_f1 - t_h1)*2e9) + 1
  let reset_fb_min_mv = fb_min*1e3
  echo ratio_sel$k = $&ratio
  echo latency_ring_sel$k = $&latency_ring
  echo latency_div58_sel$k = $&latency_div58
  echo reset_fb_min_mv_sel$k = $&reset_fb_min_mv
  if $k = 3
    meas tran i_div58 avg i(Vdiv58) from=$&t_f1 to=$&t_f2
    let power_uw = -i_div58*v_dd*1e6
    echo power_n16_uw = $&power_uw
  end
end

* HIGHEST GOOD CLOCK FREQUENCY
* Each point releases rst at 0.5 ns and counts two output periods of every sel after 1 ns. An output is good
* when it has the right count of rises and reaches within 10% of each rail.
* The sweep stops at the first frequency where any sel fails.
alterparam part = 1
alterparam trel = 0.5e-9
set fmax = 0
set going = 1
foreach f 3.5e9 5e9 7e9 10e9 14e9 20e9
  if $going = 1
    alterparam fclk = $f
    reset
    let step_now = 1/$f/60
    if step_now > 1e-12
      let step_now = 1e-12
    end
    let stop_now = 1.1e-9 + 16/$f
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
    meas tran v_dd find v(vdd) at=0.4n
    let half_v = v_dd/2
    let i0 = floor(1e-9/$tstep)
    set good = 1
    foreach k 0 1 2 3
      let ratio_k = 5 + $k
      let m = floor(2*ratio_k/$f/$tstep)
      let hc = v(dck$k)[i0,i0+m-1] gt half_v
      let wf = v(dfb$k)[i0,i0+m-1]
      let hf = wf gt half_v
      let fb_full = (vecmax(wf) gt 0.9*v_dd) and (vecmin(wf) lt 0.1*v_dd)
      let clk_rises = floor(mean((hc[1,m-1] - hc[0,m-2]) gt 0.5)*(m-1) + 0.5)
      let fb_rises = floor(mean((hf[1,m-1] - hf[0,m-2]) gt 0.5)*(m-1) + 0.5)
      echo sweep $f Hz sel $k: $&clk_rises clock and $&fb_rises output rises, full swing $&fb_full
      if clk_rises <> 2*ratio_k or fb_rises <> 2 or fb_full = 0
        set good = 0
      end
    end
    if $good = 1
      set fmax = $f
    else
      set going = 0
    end
  end
end
let fmax_ghz = $fmax/1e9
echo fmax_ghz = $&fmax_ghz
.endc
.end
