.subckt edge_cmp d clk q vdd vss
* Junctions: nfin x 27 nm of fin pitch by 34 nm of diffusion (54 nm gate pitch less the 20 nm
* gate), perimeter nfin x 27 nm plus both 34 nm sides; the kit's cards give no junction
* parameters, so the device model's defaults apply.
* INPUT BUFFER
* The pair compares d with its own complement: a fixed threshold puts its device near threshold, where its mismatch sets the offset.
* Both gates hang on buffers, so the clock edge's kickback never reaches clk_out.
Nb1p db d vdd vdd pmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: db three times as steep as clk_out
Nb1n db d vss vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nb2p dp db vdd vdd pmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nb2n dp db vss vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* SENSE AMPLIFIER
Ntl tail clk vss vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: fast evaluation near metastability
Nid xp dp tail vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: gain from the d slope in the first ps
Nir xn db tail vss nmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nlp1 op on xp vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: fast regeneration on light output loads
Nlp2 on op xn vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nlq1 op on vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nlq2 on op vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npc1 op clk vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: precharge within the low half cycle
Npc2 on clk vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc3 xp clk vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npc4 xn clk vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* SENSE BUFFERS
* op and on drive inverters, both low while the pair precharges, so the set-reset latch's
* state never loads one side more than the other at the decision.
Nop1 opb op vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: equal light loads on op and on
Nop2 opb op vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Non1 onb on vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Non2 onb on vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* SET-RESET LATCH
* op falls when d was high at the clock edge, so opb rises and sets s.
Nsa1 ps1 onb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: each pull-up is a two-device stack
Nsa2 s sb ps1 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsa3 s onb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsa4 s sb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsb1 ps2 opb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsb2 sb s ps2 vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nsb3 sb opb vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsb4 sb s vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* CLOCK PHASES FOR THE RESOLVING STAGES
Nk1p ckb clk vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: drives eight gate pairs
Nk1n ckb clk vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nk2p cki ckb vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nk2n cki ckb vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* RESOLVING STAGE 1
* Master is open while clk is low, slave while clk is high; each stage gives the latch one more cycle.
Nm1n s ckb m1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: minimum flip-flop
Nm1p s cki m1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm2p m2 m1 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm2n m2 m1 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm3p m3 m2 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm3n m3 m2 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm4n m3 cki m1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm4p m3 ckb m1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns1n m2 cki s1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns1p m2 ckb s1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2p r1 s1 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2n r1 s1 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns3p s3 r1 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns3n s3 r1 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns4n s3 ckb s1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns4p s3 cki s1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* RESOLVING STAGE 2
Nt1n r1 ckb t1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt1p r1 cki t1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt2p t2 t1 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt2n t2 t1 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt3p t3 t2 vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt3n t3 t2 vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt4n t3 cki t1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt4p t3 ckb t1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu1n t2 cki u1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu1p t2 ckb u1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu2p q u1 vdd vdd pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: drives the hit counter input
Nu2n q u1 vss vss nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nu3p u3 q vdd vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu3n u3 q vss vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu4n u3 ckb u1 vss nmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu4p u3 cki u1 vdd pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* WIRE LOADS
Cw_db db vss {cwire}
Cw_dp dp vss {cwire}
Cw_tail tail vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
Cw_opb opb vss {cwire}
Cw_onb onb vss {cwire}
Cw_ps1 ps1 vss {cwire}
Cw_ps2 ps2 vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_cki cki vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u3 u3 vss {cwire}
Cw_q q vss {cwire}
.ends edge_cmp
