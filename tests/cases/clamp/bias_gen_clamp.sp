.subckt bias_gen vctrl vbp vbn en vdd vss
Nm5 vbn vctrl atail vdd pmos_slvt nfin=4 l=80n
Nc2 cd vctrl ctail vdd pmos_slvt nfin=2 l=40n
Nc7 vdd cg vctrl vss nmos_lvt nfin=8 l=20n
.ends
