.subckt delay_cell inp inn outp outn vbp vbn b0 b1 b2 vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* INPUT PAIR
Nm1 outn inp tail vss nmos_slvt nfin=88 l=40n asej=8.078e-14 adej=8.078e-14 psej=2.444e-06 pdej=2.444e-06 $ 88 fins: gain above 1.5 at the slow end with R and C at -20%
Nm2 outp inn tail vss nmos_slvt nfin=88 l=40n asej=8.078e-14 adej=8.078e-14 psej=2.444e-06 pdej=2.444e-06 $ matches Nm1

* TAIL
Nm3 tail vbn vss vss nmos_slvt nfin=128 l=40n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ 128 fins: fast-end current at ss with vbn inside the amplifier's range

* SYMMETRIC LOADS
* The symmetric loads carry the control's share of the load conductance.
Nm4 outn outn vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 16 fins: a third of the load conductance at mid-span
Nm5 outn vbp vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ matches Nm4
Nm6 outp outp vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ matches Nm4
Nm7 outp vbp vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ matches Nm4

* FIXED LOADS
* Band-independent conductance that the replica loop does not correct, about twice the
* symmetric loads' at mid-span, so Kv/f falls to about 2.3 /V.
Rfp vdd outp {900*rscale}
Rfn vdd outn {900*rscale}

* BAND CAPACITORS
* Each switch is sized to about a tenth of its capacitor's reactance at 10 GHz.
Nm8 cp0 b0 vss vss nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: about 100 ohm, a tenth of 16 fF's reactance at 10 GHz
Nm9 cp1 b1 vss vss nmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: scaled with its capacitor
Nm10 cp2 b2 vss vss nmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 $ 48 fins: scaled with its capacitor
Nm11 cn0 b0 vss vss nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 $ matches Nm8
Nm12 cn1 b1 vss vss nmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 $ matches Nm9
Nm13 cn2 b2 vss vss nmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 $ matches Nm10
Cp0 outp cp0 {16f*cscale}
Cp1 outp cp1 {32f*cscale}
Cp2 outp cp2 {64f*cscale}
Cn0 outn cn0 {16f*cscale}
Cn1 outn cn1 {32f*cscale}
Cn2 outn cn2 {64f*cscale}

* PLATE TIES
* An off band's plates sit at vdd through resistors a hundred times their capacitor's reactance
* at 4 GHz, so they never float, and the ties set only the plates' DC level, in about 4 ns at tt
* and 7 ns at ss. Each pair's ties meet at the differential swing's null, fed by a one-fin switch
* that conducts only while the band bit is low, so an on band draws no current through them.
Nt0 t0 b0 vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ one sram fin: 9 kohm on, under 1 nA off
Nt1 t1 b1 vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ matches Nt0
Nt2 t2 b2 vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ matches Nt0
Rt0p cp0 t0 {250k*rscale} $ a hundred times 16 fF's 2.5 kohm at 4 GHz
Rt0n cn0 t0 {250k*rscale}
Rt1p cp1 t1 {125k*rscale} $ scaled with its capacitor, for the same 4 ns settling
Rt1n cn1 t1 {125k*rscale}
Rt2p cp2 t2 {62k*rscale} $ scaled with its capacitor
Rt2n cn2 t2 {62k*rscale}

* FIXED CAPACITORS
* 42 fF puts band 0's fast end above 4.0 GHz at ss and band 7's slow end under 2.5 GHz at ff, 125 C, 0.665 V.
Cfp outp vss {42f*cscale}
Cfn outn vss {42f*cscale}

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
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
.ends
