.subckt bias_gen vctrl vbp vbn en vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* ENABLE
Nm1 enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: drives three gates
Nm2 enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: drives three gates

* REFERENCE
* A diode and a resistor set the amplifier's and the clamp's tail currents, so both start
* from the zero-current state without a start-up device.
Nr1 pref pref vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: about 9 uA through Rref
Rref pref rref {40k*rscale}
Nr2 rref en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: switch, a few mV at 9 uA
Nr3 pref en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the tails off in standby

* AMPLIFIER TAIL
Nm3 atail pref vdd vdd pmos_lvt nfin=128 l=40n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ 128 fins: 64 times the reference, gm set by the noise share

* AMPLIFIER PAIR
Nm4 amir rep atail vdd pmos_slvt nfin=128 l=40n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ pmos pair near weak inversion, its gm set by the noise share
Nm5 vbn vctrl atail vdd pmos_slvt nfin=128 l=40n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ matches Nm4

* AMPLIFIER MIRROR
Nm6 amir amir vss vss nmos_slvt nfin=64 l=80n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 64 fins: diode at the ring's vbn, so the output sees no systematic offset
Nm7 vbn amir vss vss nmos_slvt nfin=64 l=80n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ matches Nm6

* REPLICA HALF CELL
* One side of a delay cell at full size, with its fixed load. The load's bias gate takes vctrl,
* not vbp, so a pump kick on vbp does not reach vbn through the amplifier. Full size rather than a
* quarter, because its tail's noise referred to vctrl falls with the square root of its size.
Nm8 rep vdd rtail vss nmos_slvt nfin=88 l=40n asej=8.078e-14 adej=8.078e-14 psej=2.444e-06 pdej=2.444e-06 $ the cell's pair device
Nm9 rtail vbn vss vss nmos_slvt nfin=128 l=40n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ the cell's tail
Nm10 rep rep vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ the cell's symmetric load
Nm11 rep vctrl vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ the cell's symmetric load
Rrep vdd rep {900*rscale}

* VBP BUFFER HALF CELL
* An eighth of a delay cell with both loads diode-connected and its fixed load, so vbp sits at
* vctrl and the proportional pump sees the buffer's conductance.
Nm12 vbp vdd btail vss nmos_slvt nfin=11 l=40n asej=1.01e-14 adej=1.01e-14 psej=3.65e-07 pdej=3.65e-07 $ an eighth of the cell's pair device
Nm13 btail vbn vss vss nmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ an eighth of the cell's tail
Nm14 vbp vbp vdd vdd pmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ an eighth of a symmetric load
Nm15 vbp vbp vdd vdd pmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ an eighth of a symmetric load
Rbuf vdd vbp {7200*rscale}

* STANDBY CLAMPS
Nm16 vbn enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds vbn at vss against leakage only
Nm17 vbp en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds vbp at vdd against leakage only

* FAST-END CLAMP
* A two-stage comparator turns on Nc7, which sources current into vctrl when vdd - vctrl
* exceeds about 0.73 vdd (0.485 V at ss), so the pumps cannot drive the ring past its span. Its second
* stage lifts Nc7's gate to vdd, because a gate driven from the first stage would sit only a
* threshold above vctrl. Inside the span Nc7's gate sits at vss with its source at vctrl, so its
* leakage into vctrl stays at a few pA.
Rc1 vdd cref {225k*rscale}
Rc2 cref crb {75k*rscale}
Nc0 crb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: divider switch, 2 uA
Nc1 ctail pref vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: the reference's current
Nc2 cd vctrl ctail vdd pmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: small gate load on vctrl
Nc3 cx cref ctail vdd pmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ matches Nc2
Nc4 cd cd vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: mirror of the reference's current
Nc5 cx cd vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ matches Nc4
Nc8 cg cx vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: outruns Nc9 with cx a threshold up
Nc9 cg pref vdd vdd pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: half the reference's current lifts cg
Nc6 cg enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the clamp off in standby
Nc7 vdd cg vctrl vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: sources 0.2 mA with its gate at vdd

* BIAS CAPACITORS
* 0.5 pF on vbn is the replica loop's dominant pole. A 10 mV step on vctrl overshoots 6% at ff
* (54% with 50 fF), and the loop still tracks 100 MHz supply ripple.
* 0.5 pF on vbp holds vdd - vbp against ripple above the buffer's bandwidth and sets the vbp pole.
Cvbn vbn vss {0.5p*cscale}
Cvbp vbp vdd {0.5p*cscale}

* WIRE LOADS
Cw_enb enb vss {cwire}
Cw_pref pref vss {cwire}
Cw_rref rref vss {cwire}
Cw_atail atail vss {cwire}
Cw_amir amir vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_rep rep vss {cwire}
Cw_rtail rtail vss {cwire}
Cw_btail btail vss {cwire}
Cw_cref cref vss {cwire}
Cw_crb crb vss {cwire}
Cw_ctail ctail vss {cwire}
Cw_cg cg vss {cwire}
Cw_cx cx vss {cwire}
Cw_cd cd vss {cwire}
.ends
