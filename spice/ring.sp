.subckt ring vbp vbn b0 b1 b2 en p0 p1 p2 p3 n0 n1 n2 n3 vdd vss
* STAGES
* The first stage takes the last one crossed, which gives the ring its inversion.
Xd0 n3 p3 p0 n0 vbp vbn b0 b1 b2 vdd vss delay_cell
Xd1 p0 n0 p1 n1 vbp vbn b0 b1 b2 vdd vss delay_cell
Xd2 p1 n1 p2 n2 vbp vbn b0 b1 b2 vdd vss delay_cell
Xd3 p2 n2 p3 n3 vbp vbn b0 b1 b2 vdd vss delay_cell

* STANDBY STOP
* With en low p3 is held low while the loads lift every other output, so the ring parks in one
* state and restarts from it at wake.
Nm1 enb en vss vss nmos_lvt nfin=1 l=20n
Nm2 enb en vdd vdd pmos_lvt nfin=1 l=20n
Nm3 p3 enb vss vss nmos_lvt nfin=4 l=20n $ 4 fins: holds p3 under 50 mV against load leakage

* WIRE LOADS
Cw_enb enb vss {cwire}
.ends
