.subckt pfd ref fb rst up upb dn dnb vdd vss
* INPUT INVERTERS
Nmi1p rstb rst vdd vdd pmos_lvt nfin=2 l=20n
Nmi1n rstb rst vss vss nmos_lvt nfin=2 l=20n
Nmi2p refb ref vdd vdd pmos_lvt nfin=2 l=20n
Nmi2n refb ref vss vss nmos_lvt nfin=2 l=20n
Nmi3p fbb fb vdd vdd pmos_lvt nfin=2 l=20n
Nmi3n fbb fb vss vss nmos_lvt nfin=2 l=20n

* REF FLIP-FLOP
* master latch, set while the clock is low
Nmmu1pa mu1x rsti vdd vdd pmos_lvt nfin=2 l=20n
Nmmu1pb mu mub mu1x vdd pmos_lvt nfin=2 l=20n
Nmmu1na mu rsti vss vss nmos_lvt nfin=2 l=20n
Nmmu1nb mu mub vss vss nmos_lvt nfin=2 l=20n
Nmmu2pa mu2x refb vdd vdd pmos_lvt nfin=2 l=20n
Nmmu2pb mub mu mu2x vdd pmos_lvt nfin=2 l=20n
Nmmu2na mub refb vss vss nmos_lvt nfin=2 l=20n
Nmmu2nb mub mu vss vss nmos_lvt nfin=2 l=20n
* set on the rising edge
Nmsupa sub ref vdd vdd pmos_lvt nfin=2 l=20n
Nmsupb sub mu vdd vdd pmos_lvt nfin=2 l=20n
Nmsuna sub ref sux vss nmos_lvt nfin=2 l=20n
Nmsunb sux mu vss vss nmos_lvt nfin=2 l=20n
* output latch
Nmqu1pa qu sub vdd vdd pmos_lvt nfin=2 l=20n
Nmqu1pb qu qub vdd vdd pmos_lvt nfin=2 l=20n
Nmqu1na qu sub qu1x vss nmos_lvt nfin=2 l=20n
Nmqu1nb qu1x qub vss vss nmos_lvt nfin=2 l=20n
Nmqu2pa qub rstib vdd vdd pmos_lvt nfin=2 l=20n
Nmqu2pb qub qu vdd vdd pmos_lvt nfin=2 l=20n
Nmqu2na qub rstib qu2x vss nmos_lvt nfin=2 l=20n
Nmqu2nb qu2x qu vss vss nmos_lvt nfin=2 l=20n

* FB FLIP-FLOP
* master latch, set while the clock is low
Nmmd1pa md1x rsti vdd vdd pmos_lvt nfin=2 l=20n
Nmmd1pb md mdb md1x vdd pmos_lvt nfin=2 l=20n
Nmmd1na md rsti vss vss nmos_lvt nfin=2 l=20n
Nmmd1nb md mdb vss vss nmos_lvt nfin=2 l=20n
Nmmd2pa md2x fbb vdd vdd pmos_lvt nfin=2 l=20n
Nmmd2pb mdb md md2x vdd pmos_lvt nfin=2 l=20n
Nmmd2na mdb fbb vss vss nmos_lvt nfin=2 l=20n
Nmmd2nb mdb md vss vss nmos_lvt nfin=2 l=20n
* set on the rising edge
Nmsdpa sdb fb vdd vdd pmos_lvt nfin=2 l=20n
Nmsdpb sdb md vdd vdd pmos_lvt nfin=2 l=20n
Nmsdna sdb fb sdx vss nmos_lvt nfin=2 l=20n
Nmsdnb sdx md vss vss nmos_lvt nfin=2 l=20n
* output latch
Nmqd1pa qd sdb vdd vdd pmos_lvt nfin=2 l=20n
Nmqd1pb qd qdb vdd vdd pmos_lvt nfin=2 l=20n
Nmqd1na qd sdb qd1x vss nmos_lvt nfin=2 l=20n
Nmqd1nb qd1x qdb vss vss nmos_lvt nfin=2 l=20n
Nmqd2pa qdb rstib vdd vdd pmos_lvt nfin=2 l=20n
Nmqd2pb qdb qd vdd vdd pmos_lvt nfin=2 l=20n
Nmqd2na qdb rstib qd2x vss nmos_lvt nfin=2 l=20n
Nmqd2nb qd2x qd vss vss nmos_lvt nfin=2 l=20n

* RESET AND DELAY
Nmrapa andb qu vdd vdd pmos_lvt nfin=2 l=20n
Nmrapb andb qd vdd vdd pmos_lvt nfin=2 l=20n
Nmrana andb qu rax vss nmos_lvt nfin=2 l=20n
Nmranb rax qd vss vss nmos_lvt nfin=2 l=20n
Nmrd1p rdl1 andb vdd vdd pmos_lvt nfin=2 l=20n $ delay pair: reset about 30 ps
Nmrd1n rdl1 andb vss vss nmos_lvt nfin=2 l=20n
Nmrd2p rdl2 rdl1 vdd vdd pmos_lvt nfin=2 l=20n
Nmrd2n rdl2 rdl1 vss vss nmos_lvt nfin=2 l=20n
Nmrcpa rsti rdl2 vdd vdd pmos_lvt nfin=2 l=20n
Nmrcpb rsti rstb vdd vdd pmos_lvt nfin=2 l=20n
Nmrcna rsti rdl2 rcx vss nmos_lvt nfin=2 l=20n
Nmrcnb rcx rstb vss vss nmos_lvt nfin=2 l=20n
Nmrbp rstib rsti vdd vdd pmos_lvt nfin=2 l=20n
Nmrbn rstib rsti vss vss nmos_lvt nfin=2 l=20n

* UP OUTPUTS
* inverter pair against pass gate and inverter, so both edges line up
Nmou1p upi qu vdd vdd pmos_lvt nfin=2 l=20n
Nmou1n upi qu vss vss nmos_lvt nfin=2 l=20n
Nmou2p up upi vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: two pumps' switches and lock_det
Nmou2n up upi vss vss nmos_lvt nfin=4 l=20n
Nmou3n upt vdd qu vss nmos_lvt nfin=2 l=20n
Nmou3p upt vss qu vdd pmos_lvt nfin=2 l=20n
Nmou4p upb upt vdd vdd pmos_lvt nfin=4 l=20n
Nmou4n upb upt vss vss nmos_lvt nfin=4 l=20n

* DN OUTPUTS
* inverter pair against pass gate and inverter, so both edges line up
Nmod1p dni qd vdd vdd pmos_lvt nfin=2 l=20n
Nmod1n dni qd vss vss nmos_lvt nfin=2 l=20n
Nmod2p dn dni vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: two pumps' switches and lock_det
Nmod2n dn dni vss vss nmos_lvt nfin=4 l=20n
Nmod3n dnt vdd qd vss nmos_lvt nfin=2 l=20n
Nmod3p dnt vss qd vdd pmos_lvt nfin=2 l=20n
Nmod4p dnb dnt vdd vdd pmos_lvt nfin=4 l=20n
Nmod4n dnb dnt vss vss nmos_lvt nfin=4 l=20n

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
Cw_rdl1 rdl1 vss {cwire}
Cw_rdl2 rdl2 vss {cwire}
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
