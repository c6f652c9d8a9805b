.subckt div2 clk rst out vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* FIRST STAGE
* The rst device in the pull-up stack keeps rst from fighting the stage while clk is low.
* 4 fins: the three-high stack still charges n1 in time well past 7 GHz at ss
Nm1 s1 rst vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nm2 s2 qb s1 vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nm3 n1 clk s2 vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nm4 n1 qb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* 1 fin: holds n1 low with the stack already cut
Nm5 n1 rst vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* SECOND STAGE
* 3 fins in each two-high stack, so n2 and qb fall as fast as they rise
Nm6 n2 clk vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm7 n2 n1 x2 vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nm8 x2 clk vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07

* THIRD STAGE
Nm9 qb n2 vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nm10 qb clk x3 vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nm11 x3 n2 vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* holds qb low in reset while clk is parked
Nm12 qb rst vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* OUTPUT BUFFER
* 2 then 4 fins: light load on qb, and div58's clock input at a fanout near 3
Nm13 ob qb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm14 ob qb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm15 out ob vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nm16 out ob vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* WIRE LOADS
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_qb qb vss {cwire}
Cw_ob ob vss {cwire}
Cw_out out vss {cwire}
.ends
