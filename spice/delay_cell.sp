.subckt delay_cell inp inn outp outn vbp vbn b0 b1 b2 vdd vss
* INPUT PAIR
Nm1 outn inp tail vss nmos_slvt nfin=64 l=40n $ 64 fins: carries the fast-end current with its drain at vctrl = 0.25 V
Nm2 outp inn tail vss nmos_slvt nfin=64 l=40n

* TAIL
Nm3 tail vbn vss vss nmos_slvt nfin=128 l=40n $ 128 fins: fast-end current within the amplifier's vbn range

* SYMMETRIC LOADS
Nm4 outn outn vdd vdd pmos_slvt nfin=48 l=40n $ 48 fins: sets the cell current, about 0.38 mA at 4.0 GHz tt
Nm5 outn vbp vdd vdd pmos_slvt nfin=48 l=40n
Nm6 outp outp vdd vdd pmos_slvt nfin=48 l=40n
Nm7 outp vbp vdd vdd pmos_slvt nfin=48 l=40n

* BAND CAPACITORS
* Each switch is sized to about a tenth of its capacitor's reactance at 6 GHz.
Nm8 cp0 b0 vss vss nmos_lvt nfin=2 l=20n
Nm9 cp1 b1 vss vss nmos_lvt nfin=4 l=20n
Nm10 cp2 b2 vss vss nmos_lvt nfin=8 l=20n
Nm11 cn0 b0 vss vss nmos_lvt nfin=2 l=20n
Nm12 cn1 b1 vss vss nmos_lvt nfin=4 l=20n
Nm13 cn2 b2 vss vss nmos_lvt nfin=8 l=20n
Cp0 outp cp0 {5f*cscale}
Cp1 outp cp1 {10f*cscale}
Cp2 outp cp2 {20f*cscale}
Cn0 outn cn0 {5f*cscale}
Cn1 outn cn1 {10f*cscale}
Cn2 outn cn2 {20f*cscale}

* FIXED LOAD
* 40 fF puts 4.0 GHz near mid-span of band 0 at tt, with the ss fast end above 4.0 GHz.
Cfp outp vss {40f*cscale}
Cfn outn vss {40f*cscale}

* WIRE LOADS
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_tail tail vss {cwire}
Cw_cp0 cp0 vss {cwire}
Cw_cp1 cp1 vss {cwire}
Cw_cp2 cp2 vss {cwire}
Cw_cn0 cn0 vss {cwire}
Cw_cn1 cn1 vss {cwire}
Cw_cn2 cn2 vss {cwire}
.ends
