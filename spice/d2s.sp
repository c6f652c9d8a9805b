.subckt d2s inp inn out en vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* ENABLE INVERSE
Nm1 enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm2 enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* AC COUPLING
* The ring's common mode moves with vctrl, so each phase is coupled in and re-biased at the trip point.
Cc_a inn xa {4f*cscale}
Cc_b inp xb {4f*cscale}

* SELF-BIASED INVERTERS
* 500k keeps the feedback ripple near 20 mV at 4 GHz against a coupled swing of 0.2 V or more.
* 4 to 3 fins: trip point within 8 mV of vdd/2 at every corner, which sets the duty cycle
Nm3 a1 xa vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nm4 a1 xa vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nm5 b1 xb vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nm6 b1 xb vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* The feedback switch sits on the inverter side as a full gate, so it passes the rail-to-rail swing without rectifying it.
Nm7 a1 en fa vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm8 a1 enb fa vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm9 b1 en fb vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm10 b1 enb fb vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Rf_a fa xa {500k*rscale}
Rf_b fb xb {500k*rscale}

* PARKING
* With en low the feedback opens and the two halves are forced to opposite states, so the latch below agrees and no current flows.
* High-threshold devices: their leakage would pull the bias away from the trip point.
Nm11 xa en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm12 xb enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* SECOND STAGE
Nm13 a2 a1 vdd vdd pmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nm14 a2 a1 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nm15 b2 b1 vdd vdd pmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nm16 b2 b1 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* CROSS-COUPLED BALANCE
* 1 fin against 4 aligns the two edges without adding hysteresis the input cannot overcome.
Nm17 b2 a2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm18 b2 a2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm19 a2 b2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm20 a2 b2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* OUTPUT DRIVER
* With en high and no input the output rests near vdd/2, so a deck that holds dividers behind it sets out with .ic.
* 14 to 12 fins: 20 fF plus div2 at 7 GHz ff and 5 GHz ss, trip point at vdd/2
Nm21 out a2 vdd vdd pmos_lvt nfin=14 l=20n asej=1.285e-14 adej=1.285e-14 psej=4.46e-07 pdej=4.46e-07
Nm22 out a2 vss vss nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
* Dummy gates keep b2 loaded like a2. Their drains sit on the rails: a dummy inverter's unloaded
* output was a 0.05 ps node on which the models returned NaN at 2 ps steps at ff.
Nm23 vdd b2 vdd vdd pmos_lvt nfin=14 l=20n asej=1.285e-14 adej=1.285e-14 psej=4.46e-07 pdej=4.46e-07
Nm24 vss b2 vss vss nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07

* WIRE LOADS
Cw_enb enb vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_out out vss {cwire}
.ends
