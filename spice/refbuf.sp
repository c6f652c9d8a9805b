.subckt refbuf in out vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* FIRST INVERTER
Nmp1 mid in vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: small load on the 100 ohm driver
Nmn1 mid in vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* SECOND INVERTER
Nmp2 out mid vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: pfd, lock_det and coarse line inputs
Nmn2 out mid vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* WIRE LOADS
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends refbuf
