.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins
Nn y a vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16
+ psej=9.5e-08 pdej=9.5e-08
Nu y a vss vss nmos_lvt nfin={unit} l=40n asej={unit*9.18e-16} adej={unit*9.18e-16} psej={unit*2.7e-08+6.8e-08} pdej={unit*2.7e-08+6.8e-08}
.ends
