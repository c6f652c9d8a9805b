.subckt vcdl in f0 f1 f2 f3 f4 f5 f6 out vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* DAC: BINARY RESISTOR STRING, BYPASSED WHEN A BIT IS LOW
* The stage current is (vdd - vgs)/R, so the delay grows linearly with R and the code.
R6 vdd r6 {230400*rscale}
R5 r6 r5 {115200*rscale}
R4 r5 r4 {57600*rscale}
R3 r4 r3 {28800*rscale}
R2 r3 r2 {14400*rscale}
R1 r2 r1 {7200*rscale}
R0 r1 r0 {3600*rscale} $ 3.6k unit: 0.53 ps a code at tt, 0.47 ps at ff
Rz r0 vbn {40000*rscale} $ code-0 DAC current near 9 uA, 1 uA at code 127
* BYPASS GATES
* Gate widths halve with each bit, so on-resistance and leakage scale with the segment and cancel in the steps.
Nsw6 vdd f6 r6 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ntw6 vdd fb6 r6 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsw5 r6 f5 r5 vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ntw5 r6 fb5 r5 vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nsw4 r5 f4 r4 vdd pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ntw4 r5 fb4 r4 vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nsw3 r4 f3 r3 vdd pmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Ntw3 r4 fb3 r3 vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nsw2 r3 f2 r2 vdd pmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Ntw2 r3 fb2 r2 vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nsw1 r2 f1 r1 vdd pmos_lvt nfin=64 l=20n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Ntw1 r2 fb1 r1 vss nmos_lvt nfin=64 l=20n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nsw0 r1 f0 r0 vdd pmos_lvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ lvt: slvt leaks across the string at 125 C
Ntw0 r1 fb0 r0 vss nmos_lvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06
* CODE INVERTERS
Ncp0 fb0 f0 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn0 fb0 f0 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp1 fb1 f1 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn1 fb1 f1 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp2 fb2 f2 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn2 fb2 f2 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp3 fb3 f3 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn3 fb3 f3 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp4 fb4 f4 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn4 fb4 f4 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp5 fb5 f5 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn5 fb5 f5 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncp6 fb6 f6 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn6 fb6 f6 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* BIAS MIRROR
Nbn vbn vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ mirror 1:4 into each stage, so the unit resistor stays well above the gate on-resistance
Nbm vbp vbn vss vss nmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbp vbp vbp vdd vdd pmos_slvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cbn vbn vss {50f*cscale} $ holds vbn against stage kickback
Cbp vbp vdd {50f*cscale}
* INPUT BUFFER
Nip a0 in vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ light load on the reference
Nin a0 in vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* STARVED STAGES
Nsp1 sp1 vbp vdd vdd pmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ l=40n: flat mirror current over the swing
Npp1 a1 a0 sp1 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: steep edges into the comparator
Nnn1 a1 a0 sn1 vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsn1 sn1 vbn vss vss nmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nsp2 sp2 vbp vdd vdd pmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Npp2 a2 a1 sp2 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnn2 a2 a1 sn2 vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsn2 sn2 vbn vss vss nmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* OUTPUT BUFFER
Nop out a2 vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: clocks the comparator's tail, precharge and clock phases
Non out a2 vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* WIRE LOADS
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_fb0 fb0 vss {cwire}
Cw_fb1 fb1 vss {cwire}
Cw_fb2 fb2 vss {cwire}
Cw_fb3 fb3 vss {cwire}
Cw_fb4 fb4 vss {cwire}
Cw_fb5 fb5 vss {cwire}
Cw_fb6 fb6 vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_out out vss {cwire}
.ends vcdl
