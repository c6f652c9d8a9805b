.subckt ring vbp vbn b0 b1 b2 en p0 p1 p2 p3 n0 n1 n2 n3 vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* STAGES
* The first stage takes the last one crossed, which gives the ring its inversion.
Xd0 n3 p3 p0 n0 vbp vbn b0 b1 b2 vdd vss delay_cell
Xd1 p0 n0 p1 n1 vbp vbn b0 b1 b2 vdd vss delay_cell
Xd2 p1 n1 p2 n2 vbp vbn b0 b1 b2 vdd vss delay_cell
Xd3 p2 n2 p3 n3 vbp vbn b0 b1 b2 vdd vss delay_cell

* STANDBY STOP
* With en low p3 is held low while the loads lift every other output, so the ring parks in one
* state and restarts from it at wake.
Nm1 enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm2 enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm3 p3 enb vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: holds p3 under 50 mV against load leakage

* WIRE LOADS
Cw_enb enb vss {cwire}
.ends
