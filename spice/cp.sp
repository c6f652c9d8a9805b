.subckt cp up upb dn dnb c0 c1 c2 c3 c4 c5 vbn out en vdd vss params: unit=1
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* Every current device is a stack of 4 gates of 400 nm with unit fins per unit of current, so the
* mirror masters, replica and legs run at one density in strong inversion: gm/Id about 14 /V
* for the nmos and 10 /V for the pmos at the tt lock bias (9 and 5 at ss, 19 and 14 at ff).
* A threshold shift on the stack's top gate moves its current by about 4%, on each other gate
* by about 1%.
* ENABLE
Nmenp enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmenn enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmpoff pd en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmnoff nb enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* REFERENCE FROM VBN
* unit is a whole number of reference fins and scales every device's fins, so both pumps run
* at one density. The proportional pump takes 2, so its nominal code sits near mid-scale.
Nmref pd vbn ra vss nmos_slvt nfin={unit} l=40n asej={unit*9.18e-16} adej={unit*9.18e-16} psej={unit*2.7e-08+6.8e-08} pdej={unit*2.7e-08+6.8e-08} $ unit fins of the ring's tail device, so the pump tracks the ring bias
Nmrefen ra en vss vss nmos_slvt nfin={2*unit} l=20n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08}
Nmpdio_1 pd pd pdio_1 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08} $ 16 units: the unit leg is one sixteenth of the reference
Nmpdio_2 pdio_1 pd pdio_2 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmpdio_3 pdio_2 pd pdio_3 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmpdio_4 pdio_3 pd vdd vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}

* SINK BIAS
* The replica amplifier adds current into the sink diode until the replica node sits at out,
* so sink and source legs match at the output voltage and not only at the diode's.
Nmpmir_1 nb pd pmir_1 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08} $ 8 units plus half the amplifier's 16
Nmpmir_2 pmir_1 pd pmir_2 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmpmir_3 pmir_2 pd pmir_3 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmpmir_4 pmir_3 pd vdd vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmndio_1 nb nb ndio_1 vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08} $ 16 units, as the source diode
Nmndio_2 ndio_1 nb ndio_2 vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmndio_3 ndio_2 nb ndio_3 vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmndio_4 ndio_3 nb vss vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Cnb nb vss {20f*cscale}

* REPLICA LEG
Nmrcp_1 rsp pd rcp_1 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08} $ 8 units: switch current density as at mid code
Nmrcp_2 rcp_1 pd rcp_2 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmrcp_3 rcp_2 pd rcp_3 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmrcp_4 rcp_3 pd vdd vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmrsp rp vss rsp vdd pmos_lvt nfin={8*unit} l=20n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08} $ 8 units: code switch density as in the legs
Nmrwp rep vss rp vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrwn rep en rn vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ gate on en, not vdd: opens in standby so the replica halves can be tied to their own rails
Nmrsn rn vdd rsn vss nmos_lvt nfin={8*unit} l=20n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08} $ 8 units: code switch density as in the legs
Nmrcn_1 rsn nb rcn_1 vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08} $ 8 units, as the source replica
Nmrcn_2 rcn_1 nb rcn_2 vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmrcn_3 rcn_2 nb rcn_3 vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmrcn_4 rcn_3 nb vss vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Crep rep vss {20f*cscale} $ dominant pole of the replica loop

* REPLICA AMPLIFIER
Nmat_1 at pd at_1 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08} $ 16 units: twice the replica leg
Nmat_2 at_1 pd at_2 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmat_3 at_2 pd at_3 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmat_4 at_3 pd vdd vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmaa nb out at vdd pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmab vss rep at vdd pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* CODE GATES
* Each leg's code switches close only while en is high. In standby an enabled leg's drains
* sit on their standby ties, and closed switches would join vdd to vss through the source
* tie, tp, dump, tn and the sink tie. A nand of the bit and en drives the source switch, and
* its inverse the sink switch.
Nmc0p c0b c0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: the switches' gates are static
Nmc0q c0b en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc0n c0b c0 c0m vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins each: the series pair holds the source switch's gate as one fin did alone
Nmc0o c0m en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc0gp c0g c0b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: holds the sink switch's gate, once the code input itself, against tn's steps
Nmc0gn c0g c0b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc1p c1b c1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc1q c1b en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc1n c1b c1 c1m vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc1o c1m en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc1gp c1g c1b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc1gn c1g c1b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc2p c2b c2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc2q c2b en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc2n c2b c2 c2m vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc2o c2m en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc2gp c2g c2b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc2gn c2g c2b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc3p c3b c3 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc3q c3b en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc3n c3b c3 c3m vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc3o c3m en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc3gp c3g c3b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc3gn c3g c3b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc4p c4b c4 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc4q c4b en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc4n c4b c4 c4m vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc4o c4m en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc4gp c4g c4b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc4gn c4g c4b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc5p c5b c5 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc5q c5b en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmc5n c5b c5 c5m vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc5o c5m en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmc5gp c5g c5b vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmc5gn c5g c5b vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* SINK LEGS
* Leg b is 2^b units: one stack with 2^b unit fins under its code switch. The switch sits at
* the drain, so in run mode an off leg's stack holds its inner nodes at the rail; in standby
* the stack is off too, and the standby ties below set them. A code
* switch takes at most 8 fins, since its drain loads tn or tp, and each switching moves the
* charge of that load times the dump buffer's offset into the output.
Nmsw0 tn c0g sn0 vss nmos_lvt nfin={min(1*unit,8)} l=20n asej={min(1*unit,8)*9.18e-16} adej={min(1*unit,8)*9.18e-16} psej={min(1*unit,8)*2.7e-08+6.8e-08} pdej={min(1*unit,8)*2.7e-08+6.8e-08}
Nmsn0_1 sn0 nb sn0_1 vss nmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08} $ 1 unit
Nmsn0_2 sn0_1 nb sn0_2 vss nmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08}
Nmsn0_3 sn0_2 nb sn0_3 vss nmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08}
Nmsn0_4 sn0_3 nb vss vss nmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08}
Nmsw1 tn c1g sn1 vss nmos_lvt nfin={min(2*unit,8)} l=20n asej={min(2*unit,8)*9.18e-16} adej={min(2*unit,8)*9.18e-16} psej={min(2*unit,8)*2.7e-08+6.8e-08} pdej={min(2*unit,8)*2.7e-08+6.8e-08}
Nmsn1_1 sn1 nb sn1_1 vss nmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08} $ 2 units
Nmsn1_2 sn1_1 nb sn1_2 vss nmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08}
Nmsn1_3 sn1_2 nb sn1_3 vss nmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08}
Nmsn1_4 sn1_3 nb vss vss nmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08}
Nmsw2 tn c2g sn2 vss nmos_lvt nfin={min(4*unit,8)} l=20n asej={min(4*unit,8)*9.18e-16} adej={min(4*unit,8)*9.18e-16} psej={min(4*unit,8)*2.7e-08+6.8e-08} pdej={min(4*unit,8)*2.7e-08+6.8e-08}
Nmsn2_1 sn2 nb sn2_1 vss nmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08} $ 4 units
Nmsn2_2 sn2_1 nb sn2_2 vss nmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08}
Nmsn2_3 sn2_2 nb sn2_3 vss nmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08}
Nmsn2_4 sn2_3 nb vss vss nmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08}
Nmsw3 tn c3g sn3 vss nmos_lvt nfin={min(8*unit,8)} l=20n asej={min(8*unit,8)*9.18e-16} adej={min(8*unit,8)*9.18e-16} psej={min(8*unit,8)*2.7e-08+6.8e-08} pdej={min(8*unit,8)*2.7e-08+6.8e-08}
Nmsn3_1 sn3 nb sn3_1 vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08} $ 8 units
Nmsn3_2 sn3_1 nb sn3_2 vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmsn3_3 sn3_2 nb sn3_3 vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmsn3_4 sn3_3 nb vss vss nmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmsw4 tn c4g sn4 vss nmos_lvt nfin={min(16*unit,8)} l=20n asej={min(16*unit,8)*9.18e-16} adej={min(16*unit,8)*9.18e-16} psej={min(16*unit,8)*2.7e-08+6.8e-08} pdej={min(16*unit,8)*2.7e-08+6.8e-08}
Nmsn4_1 sn4 nb sn4_1 vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08} $ 16 units
Nmsn4_2 sn4_1 nb sn4_2 vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmsn4_3 sn4_2 nb sn4_3 vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmsn4_4 sn4_3 nb vss vss nmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmsw5 tn c5g sn5 vss nmos_lvt nfin={min(32*unit,8)} l=20n asej={min(32*unit,8)*9.18e-16} adej={min(32*unit,8)*9.18e-16} psej={min(32*unit,8)*2.7e-08+6.8e-08} pdej={min(32*unit,8)*2.7e-08+6.8e-08}
Nmsn5_1 sn5 nb sn5_1 vss nmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08} $ 32 units
Nmsn5_2 sn5_1 nb sn5_2 vss nmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmsn5_3 sn5_2 nb sn5_3 vss nmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmsn5_4 sn5_3 nb vss vss nmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}

* SOURCE LEGS
Nmpw0 tp c0b sp0 vdd pmos_lvt nfin={min(1*unit,8)} l=20n asej={min(1*unit,8)*9.18e-16} adej={min(1*unit,8)*9.18e-16} psej={min(1*unit,8)*2.7e-08+6.8e-08} pdej={min(1*unit,8)*2.7e-08+6.8e-08}
Nmsp0_1 sp0 pd sp0_1 vdd pmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08} $ 1 unit
Nmsp0_2 sp0_1 pd sp0_2 vdd pmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08}
Nmsp0_3 sp0_2 pd sp0_3 vdd pmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08}
Nmsp0_4 sp0_3 pd vdd vdd pmos_slvt nfin={1*unit} l=400n asej={1*unit*9.18e-16} adej={1*unit*9.18e-16} psej={1*unit*2.7e-08+6.8e-08} pdej={1*unit*2.7e-08+6.8e-08}
Nmpw1 tp c1b sp1 vdd pmos_lvt nfin={min(2*unit,8)} l=20n asej={min(2*unit,8)*9.18e-16} adej={min(2*unit,8)*9.18e-16} psej={min(2*unit,8)*2.7e-08+6.8e-08} pdej={min(2*unit,8)*2.7e-08+6.8e-08}
Nmsp1_1 sp1 pd sp1_1 vdd pmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08} $ 2 units
Nmsp1_2 sp1_1 pd sp1_2 vdd pmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08}
Nmsp1_3 sp1_2 pd sp1_3 vdd pmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08}
Nmsp1_4 sp1_3 pd vdd vdd pmos_slvt nfin={2*unit} l=400n asej={2*unit*9.18e-16} adej={2*unit*9.18e-16} psej={2*unit*2.7e-08+6.8e-08} pdej={2*unit*2.7e-08+6.8e-08}
Nmpw2 tp c2b sp2 vdd pmos_lvt nfin={min(4*unit,8)} l=20n asej={min(4*unit,8)*9.18e-16} adej={min(4*unit,8)*9.18e-16} psej={min(4*unit,8)*2.7e-08+6.8e-08} pdej={min(4*unit,8)*2.7e-08+6.8e-08}
Nmsp2_1 sp2 pd sp2_1 vdd pmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08} $ 4 units
Nmsp2_2 sp2_1 pd sp2_2 vdd pmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08}
Nmsp2_3 sp2_2 pd sp2_3 vdd pmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08}
Nmsp2_4 sp2_3 pd vdd vdd pmos_slvt nfin={4*unit} l=400n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08}
Nmpw3 tp c3b sp3 vdd pmos_lvt nfin={min(8*unit,8)} l=20n asej={min(8*unit,8)*9.18e-16} adej={min(8*unit,8)*9.18e-16} psej={min(8*unit,8)*2.7e-08+6.8e-08} pdej={min(8*unit,8)*2.7e-08+6.8e-08}
Nmsp3_1 sp3 pd sp3_1 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08} $ 8 units
Nmsp3_2 sp3_1 pd sp3_2 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmsp3_3 sp3_2 pd sp3_3 vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmsp3_4 sp3_3 pd vdd vdd pmos_slvt nfin={8*unit} l=400n asej={8*unit*9.18e-16} adej={8*unit*9.18e-16} psej={8*unit*2.7e-08+6.8e-08} pdej={8*unit*2.7e-08+6.8e-08}
Nmpw4 tp c4b sp4 vdd pmos_lvt nfin={min(16*unit,8)} l=20n asej={min(16*unit,8)*9.18e-16} adej={min(16*unit,8)*9.18e-16} psej={min(16*unit,8)*2.7e-08+6.8e-08} pdej={min(16*unit,8)*2.7e-08+6.8e-08}
Nmsp4_1 sp4 pd sp4_1 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08} $ 16 units
Nmsp4_2 sp4_1 pd sp4_2 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmsp4_3 sp4_2 pd sp4_3 vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmsp4_4 sp4_3 pd vdd vdd pmos_slvt nfin={16*unit} l=400n asej={16*unit*9.18e-16} adej={16*unit*9.18e-16} psej={16*unit*2.7e-08+6.8e-08} pdej={16*unit*2.7e-08+6.8e-08}
Nmpw5 tp c5b sp5 vdd pmos_lvt nfin={min(32*unit,8)} l=20n asej={min(32*unit,8)*9.18e-16} adej={min(32*unit,8)*9.18e-16} psej={min(32*unit,8)*2.7e-08+6.8e-08} pdej={min(32*unit,8)*2.7e-08+6.8e-08}
Nmsp5_1 sp5 pd sp5_1 vdd pmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08} $ 32 units
Nmsp5_2 sp5_1 pd sp5_2 vdd pmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmsp5_3 sp5_2 pd sp5_3 vdd pmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmsp5_4 sp5_3 pd vdd vdd pmos_slvt nfin={32*unit} l=400n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}

* DUMP SWITCH DELAY
* upb leads up by about 5 ps at the pfd's rising edge, so the sink's dump switch opened before its
* output switch closed and the legs drew that charge from the output, about 7 ps of balance.
* Two inverters delay the dump switch, so the sink makes before it breaks, as the source does
* with dnb.
Nmdb1p ub1 upb vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: least ff balance of the sizes tried (1, 2 and 4 fins)
Nmdb1n ub1 upb vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmdb2p ubd ub1 vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmdb2n ubd ub1 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* STEERING SWITCHES
Nmupo out up tn vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 40 uA at the top of the span
Nmupd dump ubd tn vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmdno out dnb tp vdd pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 40 uA at the bottom of the span
Nmdnd dump dn tp vdd pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* DUMP BUFFER
* The buffer holds dump at out, so tn and tp stay near out while the legs are steered away.
* Its offset times the load of tn and tp is charge into the output at every switching, so the
* input pair is sixteen one-fin devices a side, each carrying its own offset, and the mirror is
* a long stack, so neither gives a systematic offset: dump - out is -1.4, +2.4 and -1.4 mV at
* tt, ss and ff lock controls, against -6.5 mV at tt with a 40 nm mirror.
Nmot_1 ot pd ot_1 vdd pmos_slvt nfin={96*unit} l=400n asej={96*unit*9.18e-16} adej={96*unit*9.18e-16} psej={96*unit*2.7e-08+6.8e-08} pdej={96*unit*2.7e-08+6.8e-08} $ 96 units: sinks or sources the full-scale current
Nmot_2 ot_1 pd ot_2 vdd pmos_slvt nfin={96*unit} l=400n asej={96*unit*9.18e-16} adej={96*unit*9.18e-16} psej={96*unit*2.7e-08+6.8e-08} pdej={96*unit*2.7e-08+6.8e-08}
Nmot_3 ot_2 pd ot_3 vdd pmos_slvt nfin={96*unit} l=400n asej={96*unit*9.18e-16} adej={96*unit*9.18e-16} psej={96*unit*2.7e-08+6.8e-08} pdej={96*unit*2.7e-08+6.8e-08}
Nmot_4 ot_3 pd vdd vdd pmos_slvt nfin={96*unit} l=400n asej={96*unit*9.18e-16} adej={96*unit*9.18e-16} psej={96*unit*2.7e-08+6.8e-08} pdej={96*unit*2.7e-08+6.8e-08}
Nmoa_1 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 16 devices of 1 fin: 16 fins of pair
Nmoa_2 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_3 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_4 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_5 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_6 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_7 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_8 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_9 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_10 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_11 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_12 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_13 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_14 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_15 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoa_16 og out ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_1 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 16 devices of 1 fin: 16 fins of pair
Nmob_2 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_3 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_4 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_5 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_6 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_7 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_8 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_9 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_10 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_11 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_12 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_13 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_14 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_15 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmob_16 dump dump ot vdd pmos_slvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmoc_1 og og oc_1 vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08} $ 32 unit fins, 4 gates of 200 nm: og sits near out at every corner, so both halves of the pair see one drain voltage
Nmoc_2 oc_1 og oc_2 vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmoc_3 oc_2 og oc_3 vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmoc_4 oc_3 og vss vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmod_1 dump og od_1 vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmod_2 od_1 og od_2 vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmod_3 od_2 og od_3 vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Nmod_4 od_3 og vss vss nmos_slvt nfin={32*unit} l=200n asej={32*unit*9.18e-16} adej={32*unit*9.18e-16} psej={32*unit*2.7e-08+6.8e-08} pdej={32*unit*2.7e-08+6.8e-08}
Cdump dump vss {50f*cscale} $ dominant pole of the buffer

* STANDBY TIES
* In standby every stack is off, so its inner nodes, the leg drains, the replica leg and the
* buffer's gate node sat between off devices only. At ff, -40 C their leakage is too small
* to set them and the operating point failed. Each tie closes only while en is low. The
* legs' drains go to their own rails, so dump, tn and tp rest mid-rail between the matched
* code switches and the steering switches on out keep their gates reverse-biased.
* Pmos stack inner nodes to vdd
Nmkpdio_1 pdio_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkpdio_2 pdio_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkpdio_3 pdio_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkpmir_1 pmir_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkpmir_2 pmir_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkpmir_3 pmir_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkrcp_1 rcp_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkrcp_2 rcp_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkrcp_3 rcp_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkat_1 at_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkat_2 at_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkat_3 at_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkot_1 ot_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkot_2 ot_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkot_3 ot_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp0_1 sp0_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp0_2 sp0_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp0_3 sp0_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp1_1 sp1_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp1_2 sp1_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp1_3 sp1_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp2_1 sp2_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp2_2 sp2_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp2_3 sp2_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp3_1 sp3_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp3_2 sp3_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp3_3 sp3_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp4_1 sp4_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp4_2 sp4_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp4_3 sp4_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp5_1 sp5_1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp5_2 sp5_2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp5_3 sp5_3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
* Leg drains to their rails
Nmksp0 sp0 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp1 sp1 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp2 sp2 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp3 sp3 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp4 sp4 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksp5 sp5 en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksn0 sn0 enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksn1 sn1 enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksn2 sn2 enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksn3 sn3 enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksn4 sn4 enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmksn5 sn5 enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
* Replica halves and amplifier
Nmkrep rep en vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkrsn rsn enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkat at enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode
Nmkog og enb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level, and leaks least onto the node in run mode

* START BOOST
* From the rise of en for about 15 ns (10 to 25 ns over corners and crossings), a diode
* fifteen times the pd diode at its density, fed fifteen times its reference, drives pd,
* and a diode three times the nb diode, fed from it, drives nb. Each settles to its node's
* own level in a few ns, so the release leaves pd and nb near their final levels, and the
* legs' gates no longer charge from the unit reference alone. rep is held at dump during
* the window, so the replica amplifier starts near balance at release.
* Window
Rbt en bta {1meg*rscale} $ 1 Mohm into the window capacitor
Cbtc bta vss {30f*cscale} $ 30 fF: the window is 12 to 27 ns with R and C at -20 and +20%, long enough for pd to settle and short enough for a 40 ns start; a gate capacitor here left its inner nodes without an operating point at ff, -40 C
Nmbtp btb bta vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: drives one nand input
Nmbtn btb bta vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmbsp bstb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ bstb = nand(en, btb): low from the rise of en until bta crosses
Nmbsq bstb btb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmbsn bstb en bsm vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmbso bsm btb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmbip bst bstb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: drives the boost switches' gates
Nmbin bst bstb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* Boost on pd
Nmrefb pb vbn rab vss nmos_slvt nfin={15*unit} l=40n asej={15*unit*9.18e-16} adej={15*unit*9.18e-16} psej={15*unit*2.7e-08+6.8e-08} pdej={15*unit*2.7e-08+6.8e-08} $ 15 times the reference at its density, so pb settles where pd will
Nmrefbe rab bst vss vss nmos_lvt nfin={30*unit} l=20n asej={30*unit*9.18e-16} adej={30*unit*9.18e-16} psej={30*unit*2.7e-08+6.8e-08} pdej={30*unit*2.7e-08+6.8e-08} $ lvt: leaks less than slvt in standby and run mode
Nmpbd_1 pb pb pbd_1 vdd pmos_slvt nfin={240*unit} l=400n asej={240*unit*9.18e-16} adej={240*unit*9.18e-16} psej={240*unit*2.7e-08+6.8e-08} pdej={240*unit*2.7e-08+6.8e-08} $ 15 times the pd diode, one density: pb's level is pd's
Nmpbd_2 pbd_1 pb pbd_2 vdd pmos_slvt nfin={240*unit} l=400n asej={240*unit*9.18e-16} adej={240*unit*9.18e-16} psej={240*unit*2.7e-08+6.8e-08} pdej={240*unit*2.7e-08+6.8e-08}
Nmpbd_3 pbd_2 pb pbd_3 vdd pmos_slvt nfin={240*unit} l=400n asej={240*unit*9.18e-16} adej={240*unit*9.18e-16} psej={240*unit*2.7e-08+6.8e-08} pdej={240*unit*2.7e-08+6.8e-08}
Nmpbd_4 pbd_3 pb vdd vdd pmos_slvt nfin={240*unit} l=400n asej={240*unit*9.18e-16} adej={240*unit*9.18e-16} psej={240*unit*2.7e-08+6.8e-08} pdej={240*unit*2.7e-08+6.8e-08}
Nmpbs pd bst pb vss nmos_slvt nfin={4*unit} l=20n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08} $ nmos alone: off, its gate sits 0.3 V below both ends, so it leaks nothing into pd
Nmkpb pb bst vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ turns the boost diode off outside the window
* Boost on nb
Nmnbf_1 fb pb nbf_1 vdd pmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08} $ 3 times the current into the nb diode, from pb, so nothing hangs on pd
Nmnbf_2 nbf_1 pb nbf_2 vdd pmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08}
Nmnbf_3 nbf_2 pb nbf_3 vdd pmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08}
Nmnbf_4 nbf_3 pb vdd vdd pmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08}
Nmnfs nbb bst fb vss nmos_slvt nfin={4*unit} l=20n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08} $ carries the feed only during the window
Nmkfb fb bst vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ holds the feed stack at vdd outside the window
Nmnbd_1 nbb nbb nbd_1 vss nmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08} $ 3 times the nb diode at its density
Nmnbd_2 nbd_1 nbb nbd_2 vss nmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08}
Nmnbd_3 nbd_2 nbb nbd_3 vss nmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08}
Nmnbd_4 nbd_3 nbb vss vss nmos_slvt nfin={48*unit} l=400n asej={48*unit*9.18e-16} adej={48*unit*9.18e-16} psej={48*unit*2.7e-08+6.8e-08} pdej={48*unit*2.7e-08+6.8e-08}
Nmnbt nb bstb nbb vdd pmos_slvt nfin={4*unit} l=20n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08} $ pmos alone: off, its gate sits 0.4 V above nb, so it leaks nothing from nb
Nmknb nbb bstb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ turns the boost diode off outside the window
* Replica node
Nmbrep rep bst dump vss nmos_lvt nfin={4*unit} l=20n asej={4*unit*9.18e-16} adej={4*unit*9.18e-16} psej={4*unit*2.7e-08+6.8e-08} pdej={4*unit*2.7e-08+6.8e-08} $ holds rep at dump, whose buffer takes the replica halves' difference; out takes nothing
* Boost stacks' inner nodes, off outside the window
Nmkpbd_1 pbd_1 bst vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmkpbd_2 pbd_2 bst vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmkpbd_3 pbd_3 bst vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmknbf_1 nbf_1 bst vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmknbf_2 nbf_2 bst vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmknbf_3 nbf_3 bst vdd vdd pmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmknbd_1 nbd_1 bstb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmknbd_2 nbd_2 bstb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level
Nmknbd_3 nbd_3 bstb vss vss nmos_sram nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin sram: only sets a level

* WIRE LOADS
Cw_out out vss {cwire}
Cw_enb enb vss {cwire}
Cw_pd pd vss {cwire}
Cw_nb nb vss {cwire}
Cw_ra ra vss {cwire}
Cw_tn tn vss {cwire}
Cw_tp tp vss {cwire}
Cw_dump dump vss {cwire}
Cw_ot ot vss {cwire}
Cw_og og vss {cwire}
Cw_rep rep vss {cwire}
Cw_rn rn vss {cwire}
Cw_rp rp vss {cwire}
Cw_rsn rsn vss {cwire}
Cw_rsp rsp vss {cwire}
Cw_at at vss {cwire}
Cw_ub1 ub1 vss {cwire}
Cw_ubd ubd vss {cwire}
Cw_c0b c0b vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_c3b c3b vss {cwire}
Cw_c4b c4b vss {cwire}
Cw_c5b c5b vss {cwire}
Cw_sn0 sn0 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_sn4 sn4 vss {cwire}
Cw_sn5 sn5 vss {cwire}
Cw_sp0 sp0 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sp3 sp3 vss {cwire}
Cw_sp4 sp4 vss {cwire}
Cw_sp5 sp5 vss {cwire}
Cw_pdio_1 pdio_1 vss {cwire}
Cw_pdio_2 pdio_2 vss {cwire}
Cw_pdio_3 pdio_3 vss {cwire}
Cw_pmir_1 pmir_1 vss {cwire}
Cw_pmir_2 pmir_2 vss {cwire}
Cw_pmir_3 pmir_3 vss {cwire}
Cw_ndio_1 ndio_1 vss {cwire}
Cw_ndio_2 ndio_2 vss {cwire}
Cw_ndio_3 ndio_3 vss {cwire}
Cw_rcp_1 rcp_1 vss {cwire}
Cw_rcp_2 rcp_2 vss {cwire}
Cw_rcp_3 rcp_3 vss {cwire}
Cw_rcn_1 rcn_1 vss {cwire}
Cw_rcn_2 rcn_2 vss {cwire}
Cw_rcn_3 rcn_3 vss {cwire}
Cw_at_1 at_1 vss {cwire}
Cw_at_2 at_2 vss {cwire}
Cw_at_3 at_3 vss {cwire}
Cw_sn0_1 sn0_1 vss {cwire}
Cw_sn0_2 sn0_2 vss {cwire}
Cw_sn0_3 sn0_3 vss {cwire}
Cw_sn1_1 sn1_1 vss {cwire}
Cw_sn1_2 sn1_2 vss {cwire}
Cw_sn1_3 sn1_3 vss {cwire}
Cw_sn2_1 sn2_1 vss {cwire}
Cw_sn2_2 sn2_2 vss {cwire}
Cw_sn2_3 sn2_3 vss {cwire}
Cw_sn3_1 sn3_1 vss {cwire}
Cw_sn3_2 sn3_2 vss {cwire}
Cw_sn3_3 sn3_3 vss {cwire}
Cw_sn4_1 sn4_1 vss {cwire}
Cw_sn4_2 sn4_2 vss {cwire}
Cw_sn4_3 sn4_3 vss {cwire}
Cw_sn5_1 sn5_1 vss {cwire}
Cw_sn5_2 sn5_2 vss {cwire}
Cw_sn5_3 sn5_3 vss {cwire}
Cw_sp0_1 sp0_1 vss {cwire}
Cw_sp0_2 sp0_2 vss {cwire}
Cw_sp0_3 sp0_3 vss {cwire}
Cw_sp1_1 sp1_1 vss {cwire}
Cw_sp1_2 sp1_2 vss {cwire}
Cw_sp1_3 sp1_3 vss {cwire}
Cw_sp2_1 sp2_1 vss {cwire}
Cw_sp2_2 sp2_2 vss {cwire}
Cw_sp2_3 sp2_3 vss {cwire}
Cw_sp3_1 sp3_1 vss {cwire}
Cw_sp3_2 sp3_2 vss {cwire}
Cw_sp3_3 sp3_3 vss {cwire}
Cw_sp4_1 sp4_1 vss {cwire}
Cw_sp4_2 sp4_2 vss {cwire}
Cw_sp4_3 sp4_3 vss {cwire}
Cw_sp5_1 sp5_1 vss {cwire}
Cw_sp5_2 sp5_2 vss {cwire}
Cw_sp5_3 sp5_3 vss {cwire}
Cw_ot_1 ot_1 vss {cwire}
Cw_ot_2 ot_2 vss {cwire}
Cw_ot_3 ot_3 vss {cwire}
Cw_oc_1 oc_1 vss {cwire}
Cw_oc_2 oc_2 vss {cwire}
Cw_oc_3 oc_3 vss {cwire}
Cw_od_1 od_1 vss {cwire}
Cw_od_2 od_2 vss {cwire}
Cw_od_3 od_3 vss {cwire}
Cw_c0m c0m vss {cwire}
Cw_c1m c1m vss {cwire}
Cw_c2m c2m vss {cwire}
Cw_c3m c3m vss {cwire}
Cw_c4m c4m vss {cwire}
Cw_c5m c5m vss {cwire}
Cw_c0g c0g vss {cwire}
Cw_c1g c1g vss {cwire}
Cw_c2g c2g vss {cwire}
Cw_c3g c3g vss {cwire}
Cw_c4g c4g vss {cwire}
Cw_c5g c5g vss {cwire}
Cw_bta bta vss {cwire}
Cw_btb btb vss {cwire}
Cw_bsm bsm vss {cwire}
Cw_bst bst vss {cwire}
Cw_bstb bstb vss {cwire}
Cw_pb pb vss {cwire}
Cw_rab rab vss {cwire}
Cw_pbd_1 pbd_1 vss {cwire}
Cw_pbd_2 pbd_2 vss {cwire}
Cw_pbd_3 pbd_3 vss {cwire}
Cw_fb fb vss {cwire}
Cw_nbf_1 nbf_1 vss {cwire}
Cw_nbf_2 nbf_2 vss {cwire}
Cw_nbf_3 nbf_3 vss {cwire}
Cw_nbb nbb vss {cwire}
Cw_nbd_1 nbd_1 vss {cwire}
Cw_nbd_2 nbd_2 vss {cwire}
Cw_nbd_3 nbd_3 vss {cwire}
.ends cp
