.subckt hold vctrl en preset vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* LOOP CAPACITOR
C1 inner vdd {12p*cscale}

* CONTROL INVERTERS
Nmeip enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmein enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmpip presetb preset vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmpin presetb preset vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* ISOLATION SWITCH
Nmsn inner en vctrl vss nmos_sram nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ 128 fins: about 360 ohm at ss, well under the loop's zero resistor
Nmsp inner enb vctrl vdd pmos_sram nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06

* STANDBY BUFFER
* Follower from the inner node to bo. It runs in both modes so that bo, and the tap through its
* guard, sit at vctrl: every open switch on vctrl then has both ends off the rails and its gate
* reverse-biased, which cuts a fin's leakage at ss, 125 C from up to 260 pA to a few pA.
Rb bb vss {400k*rscale} $ about 1 uA of bias
Nmbd bb bb vdd vdd pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ half the tail's fins
Nmbt bt bb vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: about 2 uA of tail, well above the tap's leakage
Nmba bg inner bt vdd pmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ slvt input: headroom under the tail at ff
Nmbb bo bo bt vdd pmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Nmba
Nmbc bg bg vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ long mirror for low offset
Nmbm bo bg vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ matches Nmbc

* BUFFER GATE
* Closed only in standby. 4 fins pass the idle pumps' leakage, up to 0.2 uA at ss, within 6 mV.
Nmgn bo enb vctrl vss nmos_sram nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmgp bo en vctrl vdd pmos_sram nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* PRESET TAP
* Divider of 2 kohm with its switches, to about vdd - 0.375 V, drawn only while preset is high,
* so the tap settles 12 pF in under 100 ns.
Nmtp dt presetb vdd vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
Rt dt tap {920*rscale}
Rbt tap db {780*rscale}
Nmtn db preset vss vss nmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06

* PRESET SWITCH
Nmpn tap preset vctrl vss nmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 $ 48 fins: about 150 ohm
Nmpp tap presetb vctrl vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06

* TAP GUARD
* While preset is low the tap follows bo, so the open preset switch sees no voltage and the
* divider's switches leak into the follower, not into vctrl.
Nmqn tap presetb bo vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: carries the divider's 0.14 uA of leakage at ss
Nmqp tap preset bo vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* WIRE LOADS
Cw_inner inner vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_enb enb vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_bb bb vss {cwire}
Cw_bt bt vss {cwire}
Cw_bg bg vss {cwire}
Cw_bo bo vss {cwire}
Cw_dt dt vss {cwire}
Cw_tap tap vss {cwire}
Cw_db db vss {cwire}
.ends hold
