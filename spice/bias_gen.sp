.subckt bias_gen vctrl vbp vbn en vdd vss
* ENABLE
Nm1 enb en vss vss nmos_lvt nfin=1 l=20n
Nm2 enb en vdd vdd pmos_lvt nfin=1 l=20n

* AMPLIFIER TAIL
* The tail is a fixed current switched by en, not mirrored from vbn, so the amplifier always
* pulls vbn up from the zero-current state and no separate start-up device is needed.
Nm3 atail enb vdd vdd pmos_lvt nfin=8 l=40n $ 8 fins: fast enough for vbn to track 100 MHz supply ripple

* AMPLIFIER PAIR
Nm4 amir rep atail vdd pmos_slvt nfin=8 l=40n $ pmos pair: inputs sit 0.2 to 0.45 V above vss
Nm5 vbn vctrl atail vdd pmos_slvt nfin=8 l=40n

* AMPLIFIER MIRROR
Nm6 amir amir vss vss nmos_slvt nfin=4 l=40n
Nm7 vbn amir vss vss nmos_slvt nfin=4 l=40n

* REPLICA HALF CELL
* Quarter of a delay cell. The load's bias gate takes vctrl, not vbp, so a pump kick on vbp
* does not reach vbn through the amplifier.
Nm8 rep vdd rtail vss nmos_slvt nfin=16 l=40n
Nm9 rtail vbn vss vss nmos_slvt nfin=32 l=40n
Nm10 rep rep vdd vdd pmos_slvt nfin=12 l=40n
Nm11 rep vctrl vdd vdd pmos_slvt nfin=12 l=40n

* VBP BUFFER HALF CELL
* A sixteenth of a delay cell with both loads diode-connected, so vbp sits at vctrl and the
* proportional pump sees about 0.28 mS, which gives about 10 ps of phase per fC at 4.0 GHz.
Nm12 vbp vdd btail vss nmos_slvt nfin=4 l=40n
Nm13 btail vbn vss vss nmos_slvt nfin=8 l=40n
Nm14 vbp vbp vdd vdd pmos_slvt nfin=3 l=40n
Nm15 vbp vbp vdd vdd pmos_slvt nfin=3 l=40n

* STANDBY CLAMPS
Nm16 vbn enb vss vss nmos_lvt nfin=1 l=20n
Nm17 vbp en vdd vdd pmos_lvt nfin=1 l=20n

* BIAS CAPACITORS
* 50 fF only on vbn, so the amplifier still tracks 100 MHz supply ripple.
* 0.5 pF on vbp holds vdd - vbp against ripple above the buffer's bandwidth and puts the
* vbp pole near 80 MHz, five times above the loop's unity gain.
Cvbn vbn vss {0.05p*cscale}
Cvbp vbp vdd {0.5p*cscale}

* WIRE LOADS
Cw_enb enb vss {cwire}
Cw_atail atail vss {cwire}
Cw_amir amir vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_rep rep vss {cwire}
Cw_rtail rtail vss {cwire}
Cw_btail btail vss {cwire}
.ends
