.subckt westrim_core ref_clk clk_out fb_clk ref_buf
+ band0 band1 band2 sel0 sel1
+ ia0 ia1 ia2 ia3 ia4 ia5 ib0 ib1 ib2 ib3 ib4 ib5
+ run pump_en hold_en preset div_rst pfd_rst
+ cc0 cc1 cc2 cc3 cc4 cc5 cc6
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 fb5 fb6
+ hit_top hit_bot early late vdd vss

* REFERENCE AND DETECTOR
xrefbuf ref_clk ref_buf vdd vss refbuf
xpfd ref_buf fb_clk pfd_rst up upb dn dnb vdd vss pfd
xlock up dn ref_buf fb_clk early late vdd vss lock_det

* PUMPS
* icp1 charges the loop capacitor, icp2 kicks the bias generator's vbp.
xcp1 up upb dn dnb ia0 ia1 ia2 ia3 ia4 ia5 vbn vctrl pump_en vdd vss cp unit=3
xcp2 up upb dn dnb ib0 ib1 ib2 ib3 ib4 ib5 vbn vbp pump_en vdd vss cp unit=6

* LOOP CAPACITOR AND BIAS
xhold vctrl hold_en preset vdd vss hold
xbias vctrl vbp vbn run vdd vss bias_gen

* OSCILLATOR AND OUTPUT BUFFER
xring vbp vbn band0 band1 band2 run p0 p1 p2 p3 n0 n1 n2 n3 vdd vss ring
xd2s p3 n3 clk_out run vdd vss d2s

* FEEDBACK DIVIDER
xdiv2 clk_out div_rst half vdd vss div2
xdiv58 half div_rst sel0 sel1 fb_clk vdd vss div58

* JITTER MONITOR FRONT END
xcoarse ref_buf cc0 cc1 cc2 cc3 cc4 cc5 cc6 dref vdd vss coarse_dly
xfine_top dref ft0 ft1 ft2 ft3 ft4 ft5 ft6 dtop vdd vss vcdl
xfine_bot dref fb0 fb1 fb2 fb3 fb4 fb5 fb6 dbot vdd vss vcdl
* The delayed reference clocks each comparator and clk_out is its data, so q holds one decision
* a reference cycle (clk_out high at the delayed edge) for the logic to sample.
xcmp_top clk_out dtop hit_top vdd vss edge_cmp
xcmp_bot clk_out dbot hit_bot vdd vss edge_cmp

.ends
