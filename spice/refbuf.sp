.subckt refbuf in out vdd vss
* FIRST INVERTER
Nmp1 mid in vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: small load on the 100 ohm driver
Nmn1 mid in vss vss nmos_lvt nfin=2 l=20n
* SECOND INVERTER
Nmp2 out mid vdd vdd pmos_lvt nfin=6 l=20n $ 6 fins: pfd, lock_det and coarse line inputs
Nmn2 out mid vss vss nmos_lvt nfin=6 l=20n
* WIRE LOADS
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends refbuf
