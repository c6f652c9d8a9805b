.subckt coarse_dly in c0 c1 c2 c3 c4 c5 c6 out vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* DAC: BINARY RESISTOR STRING, BYPASSED WHEN A BIT IS LOW
* The stage current is (vdd - vgs)/R, so the delay grows linearly with R and the code.
R6 vdd r6 {153600*rscale}
R5 r6 r5 {76800*rscale}
R4 r5 r4 {38400*rscale}
R3 r4 r3 {19200*rscale}
R2 r3 r2 {9600*rscale}
R1 r2 r1 {4800*rscale}
R0 r1 r0 {2400*rscale} $ 2.4k unit: 9 ps a code at tt, 7.5 ps at ff
Rz r0 vbn {40000*rscale} $ code-0 DAC current near 10 uA, 1.4 uA at code 127
* BYPASS GATES
* Gate widths halve with each bit, so on-resistance and leakage scale with the segment and cancel in the steps.
Nsw6 vdd c6 r6 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ntw6 vdd cb6 r6 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsw5 r6 c5 r5 vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ntw5 r6 cb5 r5 vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nsw4 r5 c4 r4 vdd pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ntw4 r5 cb4 r4 vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nsw3 r4 c3 r3 vdd pmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Ntw3 r4 cb3 r3 vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nsw2 r3 c2 r2 vdd pmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Ntw2 r3 cb2 r2 vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nsw1 r2 c1 r1 vdd pmos_lvt nfin=64 l=20n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Ntw1 r2 cb1 r1 vss nmos_lvt nfin=64 l=20n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nsw0 r1 c0 r0 vdd pmos_lvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ lvt: slvt leaks across the string at 125 C
Ntw0 r1 cb0 r0 vss nmos_lvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06
* CODE INVERTERS
Ncp0 cb0 c0 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn0 cb0 c0 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp1 cb1 c1 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn1 cb1 c1 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp2 cb2 c2 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn2 cb2 c2 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp3 cb3 c3 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn3 cb3 c3 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp4 cb4 c4 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn4 cb4 c4 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp5 cb5 c5 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn5 cb5 c5 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp6 cb6 c6 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn6 cb6 c6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* BIAS MIRROR
Nbn vbn vbn vss vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ mirror 2:1 into each stage
Nbm vbp vbn vss vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbp vbp vbp vdd vdd pmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cbn vbn vss {50f*cscale} $ holds vbn against stage kickback
Cbp vbp vdd {50f*cscale}
* INPUT BUFFER
Nip a0 in vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ light load on the reference
Nin a0 in vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* STARVED STAGES
Nsp1 sp1 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ l=40n: flat mirror current over the swing
Npp1 a1 a0 sp1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: least load per stage for the range
Nnn1 a1 a0 sn1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn1 sn1 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp2 sp2 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npp2 a2 a1 sp2 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnn2 a2 a1 sn2 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn2 sn2 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp3 sp3 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npp3 a3 a2 sp3 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnn3 a3 a2 sn3 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn3 sn3 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp4 sp4 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npp4 a4 a3 sp4 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnn4 a4 a3 sn4 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn4 sn4 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp5 sp5 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npp5 a5 a4 sp5 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnn5 a5 a4 sn5 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn5 sn5 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp6 sp6 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npp6 a6 a5 sp6 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnn6 a6 a5 sn6 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn6 sn6 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp7 sp7 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npp7 a7 a6 sp7 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnn7 a7 a6 sn7 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn7 sn7 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp8 sp8 vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npp8 a8 a7 sp8 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnn8 a8 a7 sn8 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsn8 sn8 vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* OUTPUT BUFFER
Nop out a8 vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: drives the fine line
Non out a8 vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* WIRE LOADS
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_cb0 cb0 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cb3 cb3 vss {cwire}
Cw_cb4 cb4 vss {cwire}
Cw_cb5 cb5 vss {cwire}
Cw_cb6 cb6 vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_a8 a8 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sp3 sp3 vss {cwire}
Cw_sp4 sp4 vss {cwire}
Cw_sp5 sp5 vss {cwire}
Cw_sp6 sp6 vss {cwire}
Cw_sp7 sp7 vss {cwire}
Cw_sp8 sp8 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_sn4 sn4 vss {cwire}
Cw_sn5 sn5 vss {cwire}
Cw_sn6 sn6 vss {cwire}
Cw_sn7 sn7 vss {cwire}
Cw_sn8 sn8 vss {cwire}
Cw_out out vss {cwire}
.ends coarse_dly
