.subckt rx_slice padp padn ck0 ck90 ck180 ck270
+ pi0_sel1 pi0_sel0 pi0_wt4 pi0_wt3 pi0_wt2 pi0_wt1 pi0_wt0
+ pi1_sel1 pi1_sel0 pi1_wt4 pi1_wt3 pi1_wt2 pi1_wt1 pi1_wt0
+ pi2_sel1 pi2_sel0 pi2_wt4 pi2_wt3 pi2_wt2 pi2_wt1 pi2_wt0
+ pi3_sel1 pi3_sel0 pi3_wt4 pi3_wt3 pi3_wt2 pi3_wt1 pi3_wt0
+ s0_trim6 s0_trim5 s0_trim4 s0_trim3 s0_trim2 s0_trim1 s0_trim0
+ s1_trim6 s1_trim5 s1_trim4 s1_trim3 s1_trim2 s1_trim1 s1_trim0
+ s2_trim6 s2_trim5 s2_trim4 s2_trim3 s2_trim2 s2_trim1 s2_trim0
+ s3_trim6 s3_trim5 s3_trim4 s3_trim3 s3_trim2 s3_trim1 s3_trim0
+ s4_trim6 s4_trim5 s4_trim4 s4_trim3 s4_trim2 s4_trim1 s4_trim0
+ s5_trim6 s5_trim5 s5_trim4 s5_trim3 s5_trim2 s5_trim1 s5_trim0
+ s6_trim6 s6_trim5 s6_trim4 s6_trim3 s6_trim2 s6_trim1 s6_trim0
+ s7_trim6 s7_trim5 s7_trim4 s7_trim3 s7_trim2 s7_trim1 s7_trim0
+ d16_15 d16_14 d16_13 d16_12 d16_11 d16_10 d16_9 d16_8 d16_7 d16_6 d16_5 d16_4 d16_3 d16_2 d16_1 d16_0 clk_2g clk_word
+ vdd_fe vdd_samp vdd_pi vdd_clk vdd_dig vss

* FRONT END
xfe padp padn inp inn vdd_fe vss rx_frontend

* CLOCK RECEIVERS
xck0 ck0 c0 vdd_clk vss clk_rx
xck90 ck90 c90 vdd_clk vss clk_rx
xck180 ck180 c180 vdd_clk vss clk_rx
xck270 ck270 c270 vdd_clk vss clk_rx

* INTERPOLATORS
xpi0 c0 c90 c180 c270 clk_word_pi pi0_sel1 pi0_sel0 pi0_wt4 pi0_wt3 pi0_wt2 pi0_wt1 pi0_wt0 pout0 poutb0 vdd_pi vss pi
xpi1 c0 c90 c180 c270 clk_word_pi pi1_sel1 pi1_sel0 pi1_wt4 pi1_wt3 pi1_wt2 pi1_wt1 pi1_wt0 pout1 poutb1 vdd_pi vss pi
xpi2 c0 c90 c180 c270 clk_word_pi pi2_sel1 pi2_sel0 pi2_wt4 pi2_wt3 pi2_wt2 pi2_wt1 pi2_wt0 pout2 poutb2 vdd_pi vss pi
xpi3 c0 c90 c180 c270 clk_word_pi pi3_sel1 pi3_sel0 pi3_wt4 pi3_wt3 pi3_wt2 pi3_wt1 pi3_wt0 pout3 poutb3 vdd_pi vss pi

* PHASE BUFFERS
* Each phase carries one sampler clock pin and nothing else.
xph0 pout0 ph0 vdd_clk vss phase_buf
xph1 pout1 ph1 vdd_clk vss phase_buf
xph2 pout2 ph2 vdd_clk vss phase_buf
xph3 pout3 ph3 vdd_clk vss phase_buf
xph4 poutb0 ph4 vdd_clk vss phase_buf
xph5 poutb1 ph5 vdd_clk vss phase_buf
xph6 poutb2 ph6 vdd_clk vss phase_buf
xph7 poutb3 ph7 vdd_clk vss phase_buf

* CLOCK BUFFERS OF THE DIVIDER AND RETIME FLOPS
* The flops and the divider sit behind buffers of their own, so that every phase carries the same load.
* On the phase buffers the flops had put ph3 and ph7 up to 3.3 ps late at ss. Dummy fins on the other
* phases would have cost a little less energy but slowed every sampler clock.
xck_div pout0 ph0_div vdd_clk vss phase_buf $ the divider's 6 clock fins
xck_retime3 pout3 ph3_retime vdd_clk vss phase_buf $ 24 clock fins of the flops of samplers 4 to 7
xck_retime7 poutb3 ph7_retime vdd_clk vss phase_buf $ 24 clock fins of the flops of samplers 0 to 3
xck_dummy1 pout1 dummy1 vdd_clk vss phase_buf $ dummy: every PI output drives two buffer inputs
xck_dummy2 pout2 dummy2 vdd_clk vss phase_buf
xck_dummy4 poutb0 dummy4 vdd_clk vss phase_buf
xck_dummy5 poutb1 dummy5 vdd_clk vss phase_buf
xck_dummy6 poutb2 dummy6 vdd_clk vss phase_buf

* SAMPLERS
xs0 inp inn ph0 s0_trim6 s0_trim5 s0_trim4 s0_trim3 s0_trim2 s0_trim1 s0_trim0 d0 dn0 vdd_samp vss sampler
xs1 inp inn ph1 s1_trim6 s1_trim5 s1_trim4 s1_trim3 s1_trim2 s1_trim1 s1_trim0 d1 dn1 vdd_samp vss sampler
xs2 inp inn ph2 s2_trim6 s2_trim5 s2_trim4 s2_trim3 s2_trim2 s2_trim1 s2_trim0 d2 dn2 vdd_samp vss sampler
xs3 inp inn ph3 s3_trim6 s3_trim5 s3_trim4 s3_trim3 s3_trim2 s3_trim1 s3_trim0 d3 dn3 vdd_samp vss sampler
xs4 inp inn ph4 s4_trim6 s4_trim5 s4_trim4 s4_trim3 s4_trim2 s4_trim1 s4_trim0 d4 dn4 vdd_samp vss sampler
xs5 inp inn ph5 s5_trim6 s5_trim5 s5_trim4 s5_trim3 s5_trim2 s5_trim1 s5_trim0 d5 dn5 vdd_samp vss sampler
xs6 inp inn ph6 s6_trim6 s6_trim5 s6_trim4 s6_trim3 s6_trim2 s6_trim1 s6_trim0 d6 dn6 vdd_samp vss sampler
xs7 inp inn ph7 s7_trim6 s7_trim5 s7_trim4 s7_trim3 s7_trim2 s7_trim1 s7_trim0 d7 dn7 vdd_samp vss sampler

* DIVIDER AND DEMULTIPLEXER
xdiv ph0_div clk_2g clk_2gb clk_word_pi clk_word vdd_dig vss clk_div
xdmx d7 d6 d5 d4 d3 d2 d1 d0 ph7_retime ph6 ph5 ph4 ph3_retime ph2 ph1 ph0
+ clk_2g clk_2gb d16_15 d16_14 d16_13 d16_12 d16_11 d16_10 d16_9 d16_8 d16_7 d16_6 d16_5 d16_4 d16_3 d16_2 d16_1 d16_0 vdd_dig vss tspc_demux
.ends rx_slice
