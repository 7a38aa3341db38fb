* dhole level above the cells

.include spice/coil.spice

.subckt pll ref_in clk_2g0 clk_1g0 clk_0g5 clk_cnt fb band0 band1 band2 icode0 icode1 icode2 icode3
+ pfd_en force_sel0 force_sel1 bias_en vco_en out_gate0 out_gate1 out_gate2 bypass vdd vss

* bias
xbias bias_en nb_vco nb_div nb_c2c iref vdd vss bias

* reference and detector
xref ref_in ref vdd vss refbuf
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd

* kvco is negative, so a late feedback edge must pull vctrl down
xcp dn dnb up upb icode0 icode1 icode2 icode3 iref vctrl vdd vss pump
xlpf vctrl vss lpf
xvf vctrl force_sel0 force_sel1 vdd vss vforce

* oscillator
xvco tp tn tc vctrl band0 band1 band2 vco_en nb_vco vdd vss vco
xcoil tp tn tc coil

* divider chain
xcml tp tn d2p d2n nb_div vdd vss cmldiv
xc2c d2p d2n vco_en c2g nb_c2c vdd vss cml2cmos
xt1 c2g q1 q1b vdd vss tspcdiv
xt2 q1 q2 q2b vdd vss tspcdiv
xt3 q2 clk_cnt q3b vdd vss tspcdiv
xt4 clk_cnt fb q4b vdd vss tspcdiv

* output gates and buffers
xg2 c2g ref bypass out_gate0 vco_en mux_2g0 pass_2g0 vdd vss outgate
xg1 q1 ref bypass out_gate1 vco_en mux_1g0 pass_1g0 vdd vss outgate
xg05 q2 ref bypass out_gate2 vco_en mux_0g5 pass_0g5 vdd vss outgate
xo2 mux_2g0 pass_2g0 clk_2g0 vdd vss outbuf
xo1 mux_1g0 pass_1g0 clk_1g0 vdd vss outbuf
xo05 mux_0g5 pass_0g5 clk_0g5 vdd vss outbuf

* wire loads between cells
* ref also runs to the three output gates beside their buffers
cw_ref ref vss 20f
cw_up up vss 4f
cw_dn dn vss 4f
cw_upb upb vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 40f
cw_tp tp vss 6f
cw_tn tn vss 6f
cw_d2p d2p vss 5f
cw_d2n d2n vss 5f
cw_c2g c2g vss 8f
cw_q1 q1 vss 6f
cw_q2 q2 vss 6f
cw_mux_2g0 mux_2g0 vss 3f
cw_mux_1g0 mux_1g0 vss 3f
cw_mux_0g5 mux_0g5 vss 3f
cw_pass_2g0 pass_2g0 vss 3f
cw_pass_1g0 pass_1g0 vss 3f
cw_pass_0g5 pass_0g5 vss 3f
cw_cnt clk_cnt vss 6f
cw_fb fb vss 8f
cw_iref iref vss 10f
cw_nb_vco nb_vco vss 20f
cw_nb_div nb_div vss 20f
cw_nb_c2c nb_c2c vss 20f

* clock pins of the logic, counter and divider flops
cl_cnt clk_cnt vss 6f
cl_ref ref vss 6f

.ends pll
