.subckt hold vctrl en preset vdd vss
* LOOP CAPACITOR
C1 inner vdd {12p*cscale}

* CONTROL INVERTERS
Nmeip enb en vdd vdd pmos_lvt nfin=1 l=20n
Nmein enb en vss vss nmos_lvt nfin=1 l=20n
Nmpip presetb preset vdd vdd pmos_lvt nfin=1 l=20n
Nmpin presetb preset vss vss nmos_lvt nfin=1 l=20n

* ISOLATION SWITCH
Nmsn inner en vctrl vss nmos_sram nfin=128 l=20n $ 128 fins: about 360 ohm at ss, well under the loop's zero resistor
Nmsp inner enb vctrl vdd pmos_sram nfin=128 l=20n

* STANDBY BUFFER
* Follower from the inner node to vctrl, on only while en is low, so the open switch sees no voltage.
Rb bd vss {400k*rscale} $ about 1 uA of bias
Nmbd bb bb vdd vdd pmos_lvt nfin=1 l=40n
Nmbe bb enb bd vss nmos_lvt nfin=1 l=20n
Nmbo bb enb vdd vdd pmos_lvt nfin=1 l=20n
Nmbt bt bb vdd vdd pmos_lvt nfin=2 l=40n
Nmba bg inner bt vdd pmos_slvt nfin=4 l=40n
Nmbb vctrl vctrl bt vdd pmos_slvt nfin=4 l=40n
Nmbc bg bg vss vss nmos_lvt nfin=2 l=40n
Nmbm vctrl bg vss vss nmos_lvt nfin=2 l=40n

* PRESET TAP
* Divider of 2 kohm with its switches, to about vdd - 0.375 V, drawn only while preset is high,
* so the tap settles 12 pF in under 100 ns.
Nmtp dt presetb vdd vdd pmos_lvt nfin=48 l=20n
Rt dt tap {920*rscale}
Rbt tap db {780*rscale}
Nmtn db preset vss vss nmos_lvt nfin=48 l=20n

* PRESET SWITCH
Nmpn tap preset vctrl vss nmos_lvt nfin=48 l=20n $ 48 fins: about 150 ohm
Nmpp tap presetb vctrl vdd pmos_lvt nfin=48 l=20n

* WIRE LOADS
Cw_inner inner vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_enb enb vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_bd bd vss {cwire}
Cw_bb bb vss {cwire}
Cw_bt bt vss {cwire}
Cw_bg bg vss {cwire}
Cw_dt dt vss {cwire}
Cw_tap tap vss {cwire}
Cw_db db vss {cwire}
.ends hold
