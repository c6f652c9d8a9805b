.subckt div2 clk rst out vdd vss
* FIRST STAGE
* The rst device in the pull-up stack keeps rst from fighting the stage while clk is low.
* 4 fins: the three-high stack still charges n1 in time well past 7 GHz at ss
Nm1 s1 rst vdd vdd pmos_lvt nfin=4 l=20n
Nm2 s2 qb s1 vdd pmos_lvt nfin=4 l=20n
Nm3 n1 clk s2 vdd pmos_lvt nfin=4 l=20n
Nm4 n1 qb vss vss nmos_lvt nfin=2 l=20n
* 1 fin: holds n1 low with the stack already cut
Nm5 n1 rst vss vss nmos_lvt nfin=1 l=20n

* SECOND STAGE
* 3 fins in each two-high stack, so n2 and qb fall as fast as they rise
Nm6 n2 clk vdd vdd pmos_lvt nfin=2 l=20n
Nm7 n2 n1 x2 vss nmos_lvt nfin=3 l=20n
Nm8 x2 clk vss vss nmos_lvt nfin=3 l=20n

* THIRD STAGE
Nm9 qb n2 vdd vdd pmos_lvt nfin=3 l=20n
Nm10 qb clk x3 vss nmos_lvt nfin=3 l=20n
Nm11 x3 n2 vss vss nmos_lvt nfin=3 l=20n
* holds qb low in reset while clk is parked
Nm12 qb rst vss vss nmos_lvt nfin=1 l=20n

* OUTPUT BUFFER
* 2 then 4 fins: light load on qb, and div58's clock input at a fanout near 3
Nm13 ob qb vdd vdd pmos_lvt nfin=2 l=20n
Nm14 ob qb vss vss nmos_lvt nfin=2 l=20n
Nm15 out ob vdd vdd pmos_lvt nfin=4 l=20n
Nm16 out ob vss vss nmos_lvt nfin=4 l=20n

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
