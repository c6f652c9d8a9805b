.subckt cp up upb dn dnb c0 vbn out en vdd vss params: unit=1
Nmupo out up tn vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: switch
Nmdb1p ub1 upb vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmdno out dnb tp vdd pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmdnd dump dn tp vdd pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmleg tn vbn vss vss nmos_slvt nfin=1 l=400n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw_tn tn vss {cwire}
.ends cp
