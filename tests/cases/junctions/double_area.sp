.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej=3.672e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
.ends
