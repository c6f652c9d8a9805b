.subckt d2s inp inn out en vdd vss
* ENABLE INVERSE
Nm1 enb en vss vss nmos_lvt nfin=1 l=20n
Nm2 enb en vdd vdd pmos_lvt nfin=1 l=20n

* AC COUPLING
* The ring's common mode moves with vctrl, so each phase is coupled in and re-biased at the trip point.
Cc_a inn xa {4f*cscale}
Cc_b inp xb {4f*cscale}

* SELF-BIASED INVERTERS
* 500k keeps the feedback ripple near 20 mV at 4 GHz against a coupled swing of 0.2 V or more.
* 4 to 3 fins: trip point within 8 mV of vdd/2 at every corner, which sets the duty cycle
Nm3 a1 xa vdd vdd pmos_lvt nfin=4 l=20n
Nm4 a1 xa vss vss nmos_lvt nfin=3 l=20n
Nm5 b1 xb vdd vdd pmos_lvt nfin=4 l=20n
Nm6 b1 xb vss vss nmos_lvt nfin=3 l=20n
* The feedback switch sits on the inverter side as a full gate, so it passes the rail-to-rail swing without rectifying it.
Nm7 a1 en fa vss nmos_lvt nfin=1 l=20n
Nm8 a1 enb fa vdd pmos_lvt nfin=1 l=20n
Nm9 b1 en fb vss nmos_lvt nfin=1 l=20n
Nm10 b1 enb fb vdd pmos_lvt nfin=1 l=20n
Rf_a fa xa {500k*rscale}
Rf_b fb xb {500k*rscale}

* PARKING
* With en low the feedback opens and the two halves are forced to opposite states, so the latch below agrees and no current flows.
* High-threshold devices: their leakage would pull the bias away from the trip point.
Nm11 xa en vdd vdd pmos_sram nfin=1 l=20n
Nm12 xb enb vss vss nmos_sram nfin=1 l=20n

* SECOND STAGE
Nm13 a2 a1 vdd vdd pmos_lvt nfin=5 l=20n
Nm14 a2 a1 vss vss nmos_lvt nfin=4 l=20n
Nm15 b2 b1 vdd vdd pmos_lvt nfin=5 l=20n
Nm16 b2 b1 vss vss nmos_lvt nfin=4 l=20n

* CROSS-COUPLED BALANCE
* 1 fin against 4 aligns the two edges without adding hysteresis the input cannot overcome.
Nm17 b2 a2 vdd vdd pmos_lvt nfin=1 l=20n
Nm18 b2 a2 vss vss nmos_lvt nfin=1 l=20n
Nm19 a2 b2 vdd vdd pmos_lvt nfin=1 l=20n
Nm20 a2 b2 vss vss nmos_lvt nfin=1 l=20n

* OUTPUT DRIVER
* With en high and no input the output rests near vdd/2, so a deck that holds dividers behind it sets out with .ic.
* 14 to 12 fins: 20 fF plus div2 at 7 GHz ff and 5 GHz ss, trip point at vdd/2
Nm21 out a2 vdd vdd pmos_lvt nfin=14 l=20n
Nm22 out a2 vss vss nmos_lvt nfin=12 l=20n
* Dummy gates keep b2 loaded like a2. Their drains sit on the rails: a dummy inverter's unloaded
* output was a 0.05 ps node on which the models returned NaN at 2 ps steps at ff.
Nm23 vdd b2 vdd vdd pmos_lvt nfin=14 l=20n
Nm24 vss b2 vss vss nmos_lvt nfin=12 l=20n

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
