.subckt cp up upb dn dnb c0 c1 c2 c3 c4 c5 vbn out en vdd vss params: unit=1
* ENABLE
Nmenp enb en vdd vdd pmos_lvt nfin=1 l=20n
Nmenn enb en vss vss nmos_lvt nfin=1 l=20n
Nmpoff pd en vdd vdd pmos_lvt nfin=1 l=20n
Nmnoff nb enb vss vss nmos_lvt nfin=1 l=20n

* REFERENCE FROM VBN
* unit is a whole number of reference fins and scales every leg's current. The proportional
* pump takes 2, so its nominal code sits near mid-scale.
Nmref pd vbn ra vss nmos_slvt nfin={unit} l=40n $ unit fins of the ring's tail device, so the pump tracks the ring bias
Nmrefen ra en vss vss nmos_slvt nfin={2*unit} l=20n
Nmpdio pd pd vdd vdd pmos_slvt nfin=16 l=60n $ 16 fins: unit leg is one sixteenth of the reference

* SINK BIAS
* The replica amplifier adds current into the sink diode until the replica node sits at out,
* so sink and source legs match at the output voltage and not only at the diode's.
Nmpmir nb pd vdd vdd pmos_slvt nfin=8 l=60n $ 8 units plus half the amplifier's 16
Nmndio nb nb vss vss nmos_slvt nfin=16 l=60n
Cnb nb vss {20f*cscale}

* REPLICA LEG
Nmrsp rsp vss vdd vdd pmos_lvt nfin=8 l=20n
Nmrcp rp pd rsp vdd pmos_slvt nfin=8 l=60n $ 8 units: switch current density as at mid code
Nmrwp rep vss rp vdd pmos_slvt nfin=2 l=20n
Nmrwn rep vdd rn vss nmos_slvt nfin=1 l=20n
Nmrcn rn nb rsn vss nmos_slvt nfin=8 l=60n
Nmrsn rsn vdd vss vss nmos_lvt nfin=8 l=20n
Crep rep vss {20f*cscale} $ dominant pole of the replica loop

* REPLICA AMPLIFIER
Nmat at pd vdd vdd pmos_slvt nfin=16 l=60n
Nmaa nb out at vdd pmos_slvt nfin=8 l=20n
Nmab vss rep at vdd pmos_slvt nfin=8 l=20n

* CODE INVERTERS
Nmc0p c0b c0 vdd vdd pmos_lvt nfin=1 l=20n
Nmc0n c0b c0 vss vss nmos_lvt nfin=1 l=20n
Nmc1p c1b c1 vdd vdd pmos_lvt nfin=1 l=20n
Nmc1n c1b c1 vss vss nmos_lvt nfin=1 l=20n
Nmc2p c2b c2 vdd vdd pmos_lvt nfin=1 l=20n
Nmc2n c2b c2 vss vss nmos_lvt nfin=1 l=20n
Nmc3p c3b c3 vdd vdd pmos_lvt nfin=1 l=20n
Nmc3n c3b c3 vss vss nmos_lvt nfin=1 l=20n
Nmc4p c4b c4 vdd vdd pmos_lvt nfin=1 l=20n
Nmc4n c4b c4 vss vss nmos_lvt nfin=1 l=20n
Nmc5p c5b c5 vdd vdd pmos_lvt nfin=1 l=20n
Nmc5n c5b c5 vss vss nmos_lvt nfin=1 l=20n

* SINK LEGS
Nmsn0 tn nb sn0 vss nmos_slvt nfin=1 l=60n
Nmsw0 sn0 c0 vss vss nmos_lvt nfin=1 l=20n
Nmsn1 tn nb sn1 vss nmos_slvt nfin=2 l=60n
Nmsw1 sn1 c1 vss vss nmos_lvt nfin=2 l=20n
Nmsn2 tn nb sn2 vss nmos_slvt nfin=4 l=60n
Nmsw2 sn2 c2 vss vss nmos_lvt nfin=4 l=20n
Nmsn3 tn nb sn3 vss nmos_slvt nfin=8 l=60n
Nmsw3 sn3 c3 vss vss nmos_lvt nfin=8 l=20n
Nmsn4 tn nb sn4 vss nmos_slvt nfin=16 l=60n
Nmsw4 sn4 c4 vss vss nmos_lvt nfin=16 l=20n
Nmsn5 tn nb sn5 vss nmos_slvt nfin=32 l=60n
Nmsw5 sn5 c5 vss vss nmos_lvt nfin=32 l=20n

* SOURCE LEGS
Nmsp0 tp pd sp0 vdd pmos_slvt nfin=1 l=60n
Nmpw0 sp0 c0b vdd vdd pmos_lvt nfin=1 l=20n
Nmsp1 tp pd sp1 vdd pmos_slvt nfin=2 l=60n
Nmpw1 sp1 c1b vdd vdd pmos_lvt nfin=2 l=20n
Nmsp2 tp pd sp2 vdd pmos_slvt nfin=4 l=60n
Nmpw2 sp2 c2b vdd vdd pmos_lvt nfin=4 l=20n
Nmsp3 tp pd sp3 vdd pmos_slvt nfin=8 l=60n
Nmpw3 sp3 c3b vdd vdd pmos_lvt nfin=8 l=20n
Nmsp4 tp pd sp4 vdd pmos_slvt nfin=16 l=60n
Nmpw4 sp4 c4b vdd vdd pmos_lvt nfin=16 l=20n
Nmsp5 tp pd sp5 vdd pmos_slvt nfin=32 l=60n
Nmpw5 sp5 c5b vdd vdd pmos_lvt nfin=32 l=20n

* DUMP SWITCH DELAY
* upb leads up by about 5 ps at the pfd's rising edge, so the sink's dump switch opened before its
* output switch closed and the legs drew that charge from the output, about 7 ps of balance.
* Two inverters delay the dump switch, so the sink makes before it breaks, as the source does
* with dnb.
Nmdb1p ub1 upb vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: least ff balance of the sizes tried (1, 2 and 4 fins)
Nmdb1n ub1 upb vss vss nmos_lvt nfin=4 l=20n
Nmdb2p ubd ub1 vdd vdd pmos_lvt nfin=4 l=20n
Nmdb2n ubd ub1 vss vss nmos_lvt nfin=4 l=20n

* STEERING SWITCHES
Nmupo out up tn vss nmos_slvt nfin=4 l=20n $ 4 fins: 40 uA at the top of the span
Nmupd dump ubd tn vss nmos_slvt nfin=4 l=20n
Nmdno out dnb tp vdd pmos_slvt nfin=8 l=20n $ 8 fins: 40 uA at the bottom of the span
Nmdnd dump dn tp vdd pmos_slvt nfin=8 l=20n

* DUMP BUFFER
Nmot ot pd vdd vdd pmos_slvt nfin=96 l=60n $ 96 units: sinks or sources the full-scale current
Nmoa og out ot vdd pmos_slvt nfin=16 l=20n
Nmob dump dump ot vdd pmos_slvt nfin=16 l=20n
Nmoc og og vss vss nmos_slvt nfin=8 l=40n
Nmod dump og vss vss nmos_slvt nfin=8 l=40n
Cdump dump vss {50f*cscale} $ dominant pole of the buffer

* WIRE LOADS
Cw_out out vss {cwire}
Cw_enb enb vss {cwire}
Cw_pd pd vss {cwire}
Cw_nb nb vss {cwire}
Cw_ra ra vss {cwire}
Cw_tn tn vss {cwire}
Cw_tp tp vss {cwire}
Cw_dump dump vss {cwire}
Cw_ot ot vss {cwire}
Cw_og og vss {cwire}
Cw_rep rep vss {cwire}
Cw_rn rn vss {cwire}
Cw_rp rp vss {cwire}
Cw_rsn rsn vss {cwire}
Cw_rsp rsp vss {cwire}
Cw_at at vss {cwire}
Cw_ub1 ub1 vss {cwire}
Cw_ubd ubd vss {cwire}
Cw_c0b c0b vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_c3b c3b vss {cwire}
Cw_c4b c4b vss {cwire}
Cw_c5b c5b vss {cwire}
Cw_sn0 sn0 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_sn4 sn4 vss {cwire}
Cw_sn5 sn5 vss {cwire}
Cw_sp0 sp0 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sp3 sp3 vss {cwire}
Cw_sp4 sp4 vss {cwire}
Cw_sp5 sp5 vss {cwire}
.ends cp
