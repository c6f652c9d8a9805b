.subckt pfd ref fb rst up upb dn dnb vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* INPUT INVERTERS
Nmi1p rstb rst vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmi1n rstb rst vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmi2p refb ref vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmi2n refb ref vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmi3p fbb fb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmi3n fbb fb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* REF FLIP-FLOP
* Both flip-flops and the reset gates are slvt, since their delays set the both-on overlap at
* zero error; the input inverters and output buffers stay lvt.
* master latch, set while the clock is low
Nmmu1pa mu1x rsti vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmu1pb mu mub mu1x vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmu1na mu rsti vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmu1nb mu mub vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmu2pa mu2x refb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmu2pb mub mu mu2x vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmu2na mub refb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmu2nb mub mu vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* set on the rising edge
Nmsupa sub ref vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmsupb sub mu vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmsuna sub ref sux vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmsunb sux mu vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* output latch
Nmqu1pa qu sub vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqu1pb qu qub vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqu1na qu sub qu1x vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqu1nb qu1x qub vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqu2pa qub rstib vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqu2pb qub qu vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqu2na qub rstib qu2x vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqu2nb qu2x qu vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* FB FLIP-FLOP
* master latch, set while the clock is low
Nmmd1pa md1x rsti vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmd1pb md mdb md1x vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmd1na md rsti vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmd1nb md mdb vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmd2pa md2x fbb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmd2pb mdb md md2x vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmd2na mdb fbb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmmd2nb mdb md vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* set on the rising edge
Nmsdpa sdb fb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmsdpb sdb md vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmsdna sdb fb sdx vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmsdnb sdx md vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* output latch
Nmqd1pa qd sdb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqd1pb qd qdb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqd1na qd sdb qd1x vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqd1nb qd1x qdb vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqd2pa qdb rstib vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqd2pb qdb qd vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqd2na qdb rstib qd2x vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmqd2nb qd2x qd vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* RESET AND DELAY
* The reset takes the and of both outputs straight to its or with rst, with no delay pair:
* the loop through the latches alone holds up and dn for about 48 ps at zero error, long enough
* for both pumps' switches to turn fully on (no dead zone), against 65 ps with the pair.
Nmrapa andb qu vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: as the latches, the loop's delay is in its gates
Nmrapb andb qd vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrana andb qu rax vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmranb rax qd vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrcpa rsti andb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrcpb rsti rstb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrcna rsti andb rcx vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrcnb rcx rstb vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrbp rstib rsti vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrbn rstib rsti vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* UP OUTPUTS
* inverter pair against pass gate and inverter, so both edges line up
Nmou1p upi qu vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmou1n upi qu vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmou2p up upi vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: two pumps' switches and lock_det
Nmou2n up upi vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmou3n upt vdd qu vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmou3p upt vss qu vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmou4p upb upt vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmou4n upb upt vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* DN OUTPUTS
* inverter pair against pass gate and inverter, so both edges line up
Nmod1p dni qd vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmod1n dni qd vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmod2p dn dni vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: two pumps' switches and lock_det
Nmod2n dn dni vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmod3n dnt vdd qd vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmod3p dnt vss qd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmod4p dnb dnt vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmod4n dnb dnt vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* WIRE LOADS
Cw_rstb rstb vss {cwire}
Cw_refb refb vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_mu mu vss {cwire}
Cw_mu1x mu1x vss {cwire}
Cw_mub mub vss {cwire}
Cw_mu2x mu2x vss {cwire}
Cw_sub sub vss {cwire}
Cw_sux sux vss {cwire}
Cw_qu qu vss {cwire}
Cw_qu1x qu1x vss {cwire}
Cw_qub qub vss {cwire}
Cw_qu2x qu2x vss {cwire}
Cw_md md vss {cwire}
Cw_md1x md1x vss {cwire}
Cw_mdb mdb vss {cwire}
Cw_md2x md2x vss {cwire}
Cw_sdb sdb vss {cwire}
Cw_sdx sdx vss {cwire}
Cw_qd qd vss {cwire}
Cw_qd1x qd1x vss {cwire}
Cw_qdb qdb vss {cwire}
Cw_qd2x qd2x vss {cwire}
Cw_andb andb vss {cwire}
Cw_rax rax vss {cwire}
Cw_rsti rsti vss {cwire}
Cw_rcx rcx vss {cwire}
Cw_rstib rstib vss {cwire}
Cw_upi upi vss {cwire}
Cw_up up vss {cwire}
Cw_upt upt vss {cwire}
Cw_upb upb vss {cwire}
Cw_dni dni vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnt dnt vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
