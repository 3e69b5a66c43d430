.subckt tspc_demux d7 d6 d5 d4 d3 d2 d1 d0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 clk_2g clk_2gb d16_15 d16_14 d16_13 d16_12 d16_11 d16_10 d16_9 d16_8 d16_7 d16_6 d16_5 d16_4 d16_3 d16_2 d16_1 d16_0 vdd vss
.param cw={0.15f*wire_scale*cap_scale} aj=2.1e-16 pj=79n

* RETIME SAMPLERS 0 TO 3 ON PH7
Nretime0_in_p retime0_s1 d0 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on the sampler latch
Nretime0_ck_p retime0_x ph7 retime0_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: ph7 and ph3 clock four flops each
Nretime0_in_n retime0_x d0 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on the sampler latch
Nretime0_pre_p retime0_y ph7 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: y recharges well within the low phase
Nretime0_ev_n retime0_y retime0_x retime0_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: y falls before qb can dip on a held 1
Nretime0_foot_n retime0_s2 ph7 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: matches the evaluate device
Nretime0_out_p retime0_qb retime0_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: drives two flop inputs
Nretime0_ck_n retime0_qb ph7 retime0_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: drives two flop inputs
Nretime0_out_n retime0_s3 retime0_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: drives two flop inputs

Nretime1_in_p retime1_s1 d1 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime1_ck_p retime1_x ph7 retime1_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime1_in_n retime1_x d1 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime1_pre_p retime1_y ph7 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime1_ev_n retime1_y retime1_x retime1_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime1_foot_n retime1_s2 ph7 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime1_out_p retime1_qb retime1_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime1_ck_n retime1_qb ph7 retime1_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime1_out_n retime1_s3 retime1_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nretime2_in_p retime2_s1 d2 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime2_ck_p retime2_x ph7 retime2_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime2_in_n retime2_x d2 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime2_pre_p retime2_y ph7 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime2_ev_n retime2_y retime2_x retime2_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime2_foot_n retime2_s2 ph7 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime2_out_p retime2_qb retime2_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime2_ck_n retime2_qb ph7 retime2_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime2_out_n retime2_s3 retime2_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nretime3_in_p retime3_s1 d3 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime3_ck_p retime3_x ph7 retime3_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime3_in_n retime3_x d3 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime3_pre_p retime3_y ph7 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime3_ev_n retime3_y retime3_x retime3_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime3_foot_n retime3_s2 ph7 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime3_out_p retime3_qb retime3_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime3_ck_n retime3_qb ph7 retime3_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime3_out_n retime3_s3 retime3_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

* RETIME SAMPLERS 4 TO 7 ON PH3
Nretime4_in_p retime4_s1 d4 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime4_ck_p retime4_x ph3 retime4_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime4_in_n retime4_x d4 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime4_pre_p retime4_y ph3 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime4_ev_n retime4_y retime4_x retime4_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime4_foot_n retime4_s2 ph3 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime4_out_p retime4_qb retime4_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime4_ck_n retime4_qb ph3 retime4_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime4_out_n retime4_s3 retime4_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nretime5_in_p retime5_s1 d5 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime5_ck_p retime5_x ph3 retime5_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime5_in_n retime5_x d5 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime5_pre_p retime5_y ph3 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime5_ev_n retime5_y retime5_x retime5_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime5_foot_n retime5_s2 ph3 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime5_out_p retime5_qb retime5_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime5_ck_n retime5_qb ph3 retime5_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime5_out_n retime5_s3 retime5_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nretime6_in_p retime6_s1 d6 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime6_ck_p retime6_x ph3 retime6_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime6_in_n retime6_x d6 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime6_pre_p retime6_y ph3 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime6_ev_n retime6_y retime6_x retime6_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime6_foot_n retime6_s2 ph3 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime6_out_p retime6_qb retime6_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime6_ck_n retime6_qb ph3 retime6_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime6_out_n retime6_s3 retime6_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nretime7_in_p retime7_s1 d7 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime7_ck_p retime7_x ph3 retime7_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime7_in_n retime7_x d7 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime7_pre_p retime7_y ph3 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime7_ev_n retime7_y retime7_x retime7_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime7_foot_n retime7_s2 ph3 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nretime7_out_p retime7_qb retime7_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime7_ck_n retime7_qb ph3 retime7_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nretime7_out_n retime7_s3 retime7_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

* EARLY HALF ON CLK_2GB
Nearly0_in_p early0_s1 retime4_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on the retime flop
Nearly0_ck_p early0_x clk_2gb early0_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: keeps the clk_2gb load low
Nearly0_in_n early0_x retime4_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on the retime flop
Nearly0_pre_p early0_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: y recharges well within the low phase
Nearly0_ev_n early0_y early0_x early0_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: y falls before qb can dip on a held 1
Nearly0_foot_n early0_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: matches the evaluate device
Nearly0_out_p early0_qb early0_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: drives one inverter
Nearly0_ck_n early0_qb clk_2gb early0_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: drives one inverter
Nearly0_out_n early0_s3 early0_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: drives one inverter
Nearly0_inv_p early0_q early0_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: restores the polarity for the output flop
Nearly0_inv_n early0_q early0_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: as above

Nearly1_in_p early1_s1 retime5_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_ck_p early1_x clk_2gb early1_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_in_n early1_x retime5_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_pre_p early1_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_ev_n early1_y early1_x early1_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly1_foot_n early1_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly1_out_p early1_qb early1_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_ck_n early1_qb clk_2gb early1_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_out_n early1_s3 early1_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_inv_p early1_q early1_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly1_inv_n early1_q early1_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nearly2_in_p early2_s1 retime6_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_ck_p early2_x clk_2gb early2_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_in_n early2_x retime6_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_pre_p early2_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_ev_n early2_y early2_x early2_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly2_foot_n early2_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly2_out_p early2_qb early2_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_ck_n early2_qb clk_2gb early2_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_out_n early2_s3 early2_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_inv_p early2_q early2_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly2_inv_n early2_q early2_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nearly3_in_p early3_s1 retime7_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_ck_p early3_x clk_2gb early3_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_in_n early3_x retime7_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_pre_p early3_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_ev_n early3_y early3_x early3_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly3_foot_n early3_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly3_out_p early3_qb early3_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_ck_n early3_qb clk_2gb early3_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_out_n early3_s3 early3_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_inv_p early3_q early3_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly3_inv_n early3_q early3_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nearly4_in_p early4_s1 retime0_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_ck_p early4_x clk_2gb early4_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_in_n early4_x retime0_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_pre_p early4_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_ev_n early4_y early4_x early4_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly4_foot_n early4_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly4_out_p early4_qb early4_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_ck_n early4_qb clk_2gb early4_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_out_n early4_s3 early4_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_inv_p early4_q early4_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly4_inv_n early4_q early4_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nearly5_in_p early5_s1 retime1_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_ck_p early5_x clk_2gb early5_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_in_n early5_x retime1_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_pre_p early5_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_ev_n early5_y early5_x early5_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly5_foot_n early5_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly5_out_p early5_qb early5_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_ck_n early5_qb clk_2gb early5_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_out_n early5_s3 early5_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_inv_p early5_q early5_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly5_inv_n early5_q early5_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nearly6_in_p early6_s1 retime2_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_ck_p early6_x clk_2gb early6_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_in_n early6_x retime2_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_pre_p early6_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_ev_n early6_y early6_x early6_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly6_foot_n early6_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly6_out_p early6_qb early6_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_ck_n early6_qb clk_2gb early6_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_out_n early6_s3 early6_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_inv_p early6_q early6_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly6_inv_n early6_q early6_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nearly7_in_p early7_s1 retime3_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_ck_p early7_x clk_2gb early7_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_in_n early7_x retime3_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_pre_p early7_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_ev_n early7_y early7_x early7_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly7_foot_n early7_s2 clk_2gb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nearly7_out_p early7_qb early7_y vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_ck_n early7_qb clk_2gb early7_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_out_n early7_s3 early7_y vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_inv_p early7_q early7_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nearly7_inv_n early7_q early7_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

* OUTPUT FLOPS ON CLK_2G
* d16_n holds sampler (n + 4) mod 8. The word starts at sampler 4 because a cycle's samplers 4 to 7
* reach clk_2g one edge after its samplers 0 to 3, so this order needs no third rank of flops.
* The logic takes d16 while clk_2g is low, when a TSPC output would float, so every output is held static
* in that half: a clocked pull-up and a pull-down beside the clocked device follow the sensed output, and
* neither can conduct while clk_2g is high and the stage drives.
Nout0_in_p out0_s1 early0_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on the stage ahead
Nout0_ck_p out0_x clk_2g out0_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: keeps the clk_2g load low
Nout0_in_n out0_x early0_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on the stage ahead
Nout0_pre_p out0_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: y recharges well within the low phase
Nout0_ev_n out0_y out0_x out0_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: y falls before qb can dip on a held 1
Nout0_foot_n out0_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: matches the evaluate device
Nout0_out_p d16_0 out0_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: logic pin and routed wire of 0.8 to 1.4 fF and 1 to 1.9 fF of coupling, 30 to 52 ps from clk_2g at ss
Nout0_ck_n d16_0 clk_2g out0_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: as the pull-up
Nout0_out_n out0_s3 out0_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: as the pull-up
Nout0_sense_p out0_fb d16_0 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: senses d16 for the hold devices at the least load
Nout0_sense_n out0_fb d16_0 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: as above
Nout0_hold_ck_p d16_0 clk_2g out0_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: holds a high through the low half, and yields to the pull-down at the clk_2g rise
Nout0_hold_p out0_s4 out0_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: as above
Nout0_hold_n d16_0 out0_fb out0_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: beside the clocked device, so a low is held through out_n while y is precharged

Nout1_in_p out1_s1 early1_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_ck_p out1_x clk_2g out1_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_in_n out1_x early1_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_pre_p out1_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_ev_n out1_y out1_x out1_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout1_foot_n out1_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout1_out_p d16_1 out1_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout1_ck_n d16_1 clk_2g out1_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout1_out_n out1_s3 out1_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout1_sense_p out1_fb d16_1 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_sense_n out1_fb d16_1 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_hold_ck_p d16_1 clk_2g out1_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_hold_p out1_s4 out1_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout1_hold_n d16_1 out1_fb out1_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout2_in_p out2_s1 early2_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_ck_p out2_x clk_2g out2_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_in_n out2_x early2_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_pre_p out2_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_ev_n out2_y out2_x out2_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout2_foot_n out2_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout2_out_p d16_2 out2_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout2_ck_n d16_2 clk_2g out2_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout2_out_n out2_s3 out2_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout2_sense_p out2_fb d16_2 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_sense_n out2_fb d16_2 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_hold_ck_p d16_2 clk_2g out2_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_hold_p out2_s4 out2_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout2_hold_n d16_2 out2_fb out2_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout3_in_p out3_s1 early3_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_ck_p out3_x clk_2g out3_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_in_n out3_x early3_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_pre_p out3_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_ev_n out3_y out3_x out3_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout3_foot_n out3_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout3_out_p d16_3 out3_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout3_ck_n d16_3 clk_2g out3_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout3_out_n out3_s3 out3_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout3_sense_p out3_fb d16_3 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_sense_n out3_fb d16_3 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_hold_ck_p d16_3 clk_2g out3_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_hold_p out3_s4 out3_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout3_hold_n d16_3 out3_fb out3_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout4_in_p out4_s1 early4_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_ck_p out4_x clk_2g out4_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_in_n out4_x early4_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_pre_p out4_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_ev_n out4_y out4_x out4_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout4_foot_n out4_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout4_out_p d16_4 out4_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout4_ck_n d16_4 clk_2g out4_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout4_out_n out4_s3 out4_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout4_sense_p out4_fb d16_4 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_sense_n out4_fb d16_4 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_hold_ck_p d16_4 clk_2g out4_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_hold_p out4_s4 out4_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout4_hold_n d16_4 out4_fb out4_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout5_in_p out5_s1 early5_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_ck_p out5_x clk_2g out5_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_in_n out5_x early5_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_pre_p out5_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_ev_n out5_y out5_x out5_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout5_foot_n out5_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout5_out_p d16_5 out5_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout5_ck_n d16_5 clk_2g out5_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout5_out_n out5_s3 out5_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout5_sense_p out5_fb d16_5 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_sense_n out5_fb d16_5 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_hold_ck_p d16_5 clk_2g out5_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_hold_p out5_s4 out5_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout5_hold_n d16_5 out5_fb out5_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout6_in_p out6_s1 early6_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_ck_p out6_x clk_2g out6_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_in_n out6_x early6_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_pre_p out6_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_ev_n out6_y out6_x out6_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout6_foot_n out6_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout6_out_p d16_6 out6_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout6_ck_n d16_6 clk_2g out6_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout6_out_n out6_s3 out6_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout6_sense_p out6_fb d16_6 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_sense_n out6_fb d16_6 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_hold_ck_p d16_6 clk_2g out6_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_hold_p out6_s4 out6_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout6_hold_n d16_6 out6_fb out6_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout7_in_p out7_s1 early7_q vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_ck_p out7_x clk_2g out7_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_in_n out7_x early7_q vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_pre_p out7_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_ev_n out7_y out7_x out7_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout7_foot_n out7_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout7_out_p d16_7 out7_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout7_ck_n d16_7 clk_2g out7_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout7_out_n out7_s3 out7_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout7_sense_p out7_fb d16_7 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_sense_n out7_fb d16_7 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_hold_ck_p d16_7 clk_2g out7_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_hold_p out7_s4 out7_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout7_hold_n d16_7 out7_fb out7_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout8_in_p out8_s1 retime4_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_ck_p out8_x clk_2g out8_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_in_n out8_x retime4_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_pre_p out8_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_ev_n out8_y out8_x out8_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout8_foot_n out8_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout8_out_p d16_8 out8_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout8_ck_n d16_8 clk_2g out8_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout8_out_n out8_s3 out8_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout8_sense_p out8_fb d16_8 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_sense_n out8_fb d16_8 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_hold_ck_p d16_8 clk_2g out8_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_hold_p out8_s4 out8_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout8_hold_n d16_8 out8_fb out8_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout9_in_p out9_s1 retime5_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_ck_p out9_x clk_2g out9_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_in_n out9_x retime5_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_pre_p out9_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_ev_n out9_y out9_x out9_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout9_foot_n out9_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout9_out_p d16_9 out9_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout9_ck_n d16_9 clk_2g out9_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout9_out_n out9_s3 out9_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout9_sense_p out9_fb d16_9 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_sense_n out9_fb d16_9 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_hold_ck_p d16_9 clk_2g out9_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_hold_p out9_s4 out9_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout9_hold_n d16_9 out9_fb out9_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout10_in_p out10_s1 retime6_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_ck_p out10_x clk_2g out10_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_in_n out10_x retime6_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_pre_p out10_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_ev_n out10_y out10_x out10_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout10_foot_n out10_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout10_out_p d16_10 out10_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout10_ck_n d16_10 clk_2g out10_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout10_out_n out10_s3 out10_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout10_sense_p out10_fb d16_10 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_sense_n out10_fb d16_10 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_hold_ck_p d16_10 clk_2g out10_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_hold_p out10_s4 out10_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout10_hold_n d16_10 out10_fb out10_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout11_in_p out11_s1 retime7_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_ck_p out11_x clk_2g out11_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_in_n out11_x retime7_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_pre_p out11_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_ev_n out11_y out11_x out11_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout11_foot_n out11_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout11_out_p d16_11 out11_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout11_ck_n d16_11 clk_2g out11_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout11_out_n out11_s3 out11_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout11_sense_p out11_fb d16_11 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_sense_n out11_fb d16_11 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_hold_ck_p d16_11 clk_2g out11_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_hold_p out11_s4 out11_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout11_hold_n d16_11 out11_fb out11_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout12_in_p out12_s1 retime0_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_ck_p out12_x clk_2g out12_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_in_n out12_x retime0_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_pre_p out12_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_ev_n out12_y out12_x out12_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout12_foot_n out12_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout12_out_p d16_12 out12_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout12_ck_n d16_12 clk_2g out12_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout12_out_n out12_s3 out12_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout12_sense_p out12_fb d16_12 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_sense_n out12_fb d16_12 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_hold_ck_p d16_12 clk_2g out12_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_hold_p out12_s4 out12_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout12_hold_n d16_12 out12_fb out12_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout13_in_p out13_s1 retime1_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_ck_p out13_x clk_2g out13_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_in_n out13_x retime1_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_pre_p out13_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_ev_n out13_y out13_x out13_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout13_foot_n out13_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout13_out_p d16_13 out13_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout13_ck_n d16_13 clk_2g out13_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout13_out_n out13_s3 out13_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout13_sense_p out13_fb d16_13 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_sense_n out13_fb d16_13 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_hold_ck_p d16_13 clk_2g out13_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_hold_p out13_s4 out13_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout13_hold_n d16_13 out13_fb out13_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout14_in_p out14_s1 retime2_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_ck_p out14_x clk_2g out14_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_in_n out14_x retime2_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_pre_p out14_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_ev_n out14_y out14_x out14_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout14_foot_n out14_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout14_out_p d16_14 out14_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout14_ck_n d16_14 clk_2g out14_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout14_out_n out14_s3 out14_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout14_sense_p out14_fb d16_14 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_sense_n out14_fb d16_14 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_hold_ck_p d16_14 clk_2g out14_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_hold_p out14_s4 out14_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout14_hold_n d16_14 out14_fb out14_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

Nout15_in_p out15_s1 retime3_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_ck_p out15_x clk_2g out15_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_in_n out15_x retime3_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_pre_p out15_y clk_2g vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_ev_n out15_y out15_x out15_s2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout15_foot_n out15_s2 clk_2g vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nout15_out_p d16_15 out15_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout15_ck_n d16_15 clk_2g out15_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout15_out_n out15_s3 out15_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout15_sense_p out15_fb d16_15 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_sense_n out15_fb d16_15 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_hold_ck_p d16_15 clk_2g out15_s4 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_hold_p out15_s4 out15_fb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nout15_hold_n d16_15 out15_fb out15_s3 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

* WIRE
Cw_retime0_s1 retime0_s1 vss {cw}
Cw_retime0_x retime0_x vss {cw}
Cw_retime0_y retime0_y vss {cw}
Cw_retime0_s2 retime0_s2 vss {cw}
Cw_retime0_s3 retime0_s3 vss {cw}
Cw_retime0_qb retime0_qb vss {cw}
Cw_retime1_s1 retime1_s1 vss {cw}
Cw_retime1_x retime1_x vss {cw}
Cw_retime1_y retime1_y vss {cw}
Cw_retime1_s2 retime1_s2 vss {cw}
Cw_retime1_s3 retime1_s3 vss {cw}
Cw_retime1_qb retime1_qb vss {cw}
Cw_retime2_s1 retime2_s1 vss {cw}
Cw_retime2_x retime2_x vss {cw}
Cw_retime2_y retime2_y vss {cw}
Cw_retime2_s2 retime2_s2 vss {cw}
Cw_retime2_s3 retime2_s3 vss {cw}
Cw_retime2_qb retime2_qb vss {cw}
Cw_retime3_s1 retime3_s1 vss {cw}
Cw_retime3_x retime3_x vss {cw}
Cw_retime3_y retime3_y vss {cw}
Cw_retime3_s2 retime3_s2 vss {cw}
Cw_retime3_s3 retime3_s3 vss {cw}
Cw_retime3_qb retime3_qb vss {cw}
Cw_retime4_s1 retime4_s1 vss {cw}
Cw_retime4_x retime4_x vss {cw}
Cw_retime4_y retime4_y vss {cw}
Cw_retime4_s2 retime4_s2 vss {cw}
Cw_retime4_s3 retime4_s3 vss {cw}
Cw_retime4_qb retime4_qb vss {cw}
Cw_retime5_s1 retime5_s1 vss {cw}
Cw_retime5_x retime5_x vss {cw}
Cw_retime5_y retime5_y vss {cw}
Cw_retime5_s2 retime5_s2 vss {cw}
Cw_retime5_s3 retime5_s3 vss {cw}
Cw_retime5_qb retime5_qb vss {cw}
Cw_retime6_s1 retime6_s1 vss {cw}
Cw_retime6_x retime6_x vss {cw}
Cw_retime6_y retime6_y vss {cw}
Cw_retime6_s2 retime6_s2 vss {cw}
Cw_retime6_s3 retime6_s3 vss {cw}
Cw_retime6_qb retime6_qb vss {cw}
Cw_retime7_s1 retime7_s1 vss {cw}
Cw_retime7_x retime7_x vss {cw}
Cw_retime7_y retime7_y vss {cw}
Cw_retime7_s2 retime7_s2 vss {cw}
Cw_retime7_s3 retime7_s3 vss {cw}
Cw_retime7_qb retime7_qb vss {cw}
Cw_early0_s1 early0_s1 vss {cw}
Cw_early0_x early0_x vss {cw}
Cw_early0_y early0_y vss {cw}
Cw_early0_s2 early0_s2 vss {cw}
Cw_early0_s3 early0_s3 vss {cw}
Cw_early0_qb early0_qb vss {cw}
Cw_early0_q early0_q vss {cw}
Cw_early1_s1 early1_s1 vss {cw}
Cw_early1_x early1_x vss {cw}
Cw_early1_y early1_y vss {cw}
Cw_early1_s2 early1_s2 vss {cw}
Cw_early1_s3 early1_s3 vss {cw}
Cw_early1_qb early1_qb vss {cw}
Cw_early1_q early1_q vss {cw}
Cw_early2_s1 early2_s1 vss {cw}
Cw_early2_x early2_x vss {cw}
Cw_early2_y early2_y vss {cw}
Cw_early2_s2 early2_s2 vss {cw}
Cw_early2_s3 early2_s3 vss {cw}
Cw_early2_qb early2_qb vss {cw}
Cw_early2_q early2_q vss {cw}
Cw_early3_s1 early3_s1 vss {cw}
Cw_early3_x early3_x vss {cw}
Cw_early3_y early3_y vss {cw}
Cw_early3_s2 early3_s2 vss {cw}
Cw_early3_s3 early3_s3 vss {cw}
Cw_early3_qb early3_qb vss {cw}
Cw_early3_q early3_q vss {cw}
Cw_early4_s1 early4_s1 vss {cw}
Cw_early4_x early4_x vss {cw}
Cw_early4_y early4_y vss {cw}
Cw_early4_s2 early4_s2 vss {cw}
Cw_early4_s3 early4_s3 vss {cw}
Cw_early4_qb early4_qb vss {cw}
Cw_early4_q early4_q vss {cw}
Cw_early5_s1 early5_s1 vss {cw}
Cw_early5_x early5_x vss {cw}
Cw_early5_y early5_y vss {cw}
Cw_early5_s2 early5_s2 vss {cw}
Cw_early5_s3 early5_s3 vss {cw}
Cw_early5_qb early5_qb vss {cw}
Cw_early5_q early5_q vss {cw}
Cw_early6_s1 early6_s1 vss {cw}
Cw_early6_x early6_x vss {cw}
Cw_early6_y early6_y vss {cw}
Cw_early6_s2 early6_s2 vss {cw}
Cw_early6_s3 early6_s3 vss {cw}
Cw_early6_qb early6_qb vss {cw}
Cw_early6_q early6_q vss {cw}
Cw_early7_s1 early7_s1 vss {cw}
Cw_early7_x early7_x vss {cw}
Cw_early7_y early7_y vss {cw}
Cw_early7_s2 early7_s2 vss {cw}
Cw_early7_s3 early7_s3 vss {cw}
Cw_early7_qb early7_qb vss {cw}
Cw_early7_q early7_q vss {cw}
Cw_out0_s1 out0_s1 vss {cw}
Cw_out0_x out0_x vss {cw}
Cw_out0_y out0_y vss {cw}
Cw_out0_s2 out0_s2 vss {cw}
Cw_out0_s3 out0_s3 vss {cw}
Cw_d16_0 d16_0 vss {cw}
Cw_out0_fb out0_fb vss {cw}
Cw_out0_s4 out0_s4 vss {cw}
Cw_out1_s1 out1_s1 vss {cw}
Cw_out1_x out1_x vss {cw}
Cw_out1_y out1_y vss {cw}
Cw_out1_s2 out1_s2 vss {cw}
Cw_out1_s3 out1_s3 vss {cw}
Cw_d16_1 d16_1 vss {cw}
Cw_out1_fb out1_fb vss {cw}
Cw_out1_s4 out1_s4 vss {cw}
Cw_out2_s1 out2_s1 vss {cw}
Cw_out2_x out2_x vss {cw}
Cw_out2_y out2_y vss {cw}
Cw_out2_s2 out2_s2 vss {cw}
Cw_out2_s3 out2_s3 vss {cw}
Cw_d16_2 d16_2 vss {cw}
Cw_out2_fb out2_fb vss {cw}
Cw_out2_s4 out2_s4 vss {cw}
Cw_out3_s1 out3_s1 vss {cw}
Cw_out3_x out3_x vss {cw}
Cw_out3_y out3_y vss {cw}
Cw_out3_s2 out3_s2 vss {cw}
Cw_out3_s3 out3_s3 vss {cw}
Cw_d16_3 d16_3 vss {cw}
Cw_out3_fb out3_fb vss {cw}
Cw_out3_s4 out3_s4 vss {cw}
Cw_out4_s1 out4_s1 vss {cw}
Cw_out4_x out4_x vss {cw}
Cw_out4_y out4_y vss {cw}
Cw_out4_s2 out4_s2 vss {cw}
Cw_out4_s3 out4_s3 vss {cw}
Cw_d16_4 d16_4 vss {cw}
Cw_out4_fb out4_fb vss {cw}
Cw_out4_s4 out4_s4 vss {cw}
Cw_out5_s1 out5_s1 vss {cw}
Cw_out5_x out5_x vss {cw}
Cw_out5_y out5_y vss {cw}
Cw_out5_s2 out5_s2 vss {cw}
Cw_out5_s3 out5_s3 vss {cw}
Cw_d16_5 d16_5 vss {cw}
Cw_out5_fb out5_fb vss {cw}
Cw_out5_s4 out5_s4 vss {cw}
Cw_out6_s1 out6_s1 vss {cw}
Cw_out6_x out6_x vss {cw}
Cw_out6_y out6_y vss {cw}
Cw_out6_s2 out6_s2 vss {cw}
Cw_out6_s3 out6_s3 vss {cw}
Cw_d16_6 d16_6 vss {cw}
Cw_out6_fb out6_fb vss {cw}
Cw_out6_s4 out6_s4 vss {cw}
Cw_out7_s1 out7_s1 vss {cw}
Cw_out7_x out7_x vss {cw}
Cw_out7_y out7_y vss {cw}
Cw_out7_s2 out7_s2 vss {cw}
Cw_out7_s3 out7_s3 vss {cw}
Cw_d16_7 d16_7 vss {cw}
Cw_out7_fb out7_fb vss {cw}
Cw_out7_s4 out7_s4 vss {cw}
Cw_out8_s1 out8_s1 vss {cw}
Cw_out8_x out8_x vss {cw}
Cw_out8_y out8_y vss {cw}
Cw_out8_s2 out8_s2 vss {cw}
Cw_out8_s3 out8_s3 vss {cw}
Cw_d16_8 d16_8 vss {cw}
Cw_out8_fb out8_fb vss {cw}
Cw_out8_s4 out8_s4 vss {cw}
Cw_out9_s1 out9_s1 vss {cw}
Cw_out9_x out9_x vss {cw}
Cw_out9_y out9_y vss {cw}
Cw_out9_s2 out9_s2 vss {cw}
Cw_out9_s3 out9_s3 vss {cw}
Cw_d16_9 d16_9 vss {cw}
Cw_out9_fb out9_fb vss {cw}
Cw_out9_s4 out9_s4 vss {cw}
Cw_out10_s1 out10_s1 vss {cw}
Cw_out10_x out10_x vss {cw}
Cw_out10_y out10_y vss {cw}
Cw_out10_s2 out10_s2 vss {cw}
Cw_out10_s3 out10_s3 vss {cw}
Cw_d16_10 d16_10 vss {cw}
Cw_out10_fb out10_fb vss {cw}
Cw_out10_s4 out10_s4 vss {cw}
Cw_out11_s1 out11_s1 vss {cw}
Cw_out11_x out11_x vss {cw}
Cw_out11_y out11_y vss {cw}
Cw_out11_s2 out11_s2 vss {cw}
Cw_out11_s3 out11_s3 vss {cw}
Cw_d16_11 d16_11 vss {cw}
Cw_out11_fb out11_fb vss {cw}
Cw_out11_s4 out11_s4 vss {cw}
Cw_out12_s1 out12_s1 vss {cw}
Cw_out12_x out12_x vss {cw}
Cw_out12_y out12_y vss {cw}
Cw_out12_s2 out12_s2 vss {cw}
Cw_out12_s3 out12_s3 vss {cw}
Cw_d16_12 d16_12 vss {cw}
Cw_out12_fb out12_fb vss {cw}
Cw_out12_s4 out12_s4 vss {cw}
Cw_out13_s1 out13_s1 vss {cw}
Cw_out13_x out13_x vss {cw}
Cw_out13_y out13_y vss {cw}
Cw_out13_s2 out13_s2 vss {cw}
Cw_out13_s3 out13_s3 vss {cw}
Cw_d16_13 d16_13 vss {cw}
Cw_out13_fb out13_fb vss {cw}
Cw_out13_s4 out13_s4 vss {cw}
Cw_out14_s1 out14_s1 vss {cw}
Cw_out14_x out14_x vss {cw}
Cw_out14_y out14_y vss {cw}
Cw_out14_s2 out14_s2 vss {cw}
Cw_out14_s3 out14_s3 vss {cw}
Cw_d16_14 d16_14 vss {cw}
Cw_out14_fb out14_fb vss {cw}
Cw_out14_s4 out14_s4 vss {cw}
Cw_out15_s1 out15_s1 vss {cw}
Cw_out15_x out15_x vss {cw}
Cw_out15_y out15_y vss {cw}
Cw_out15_s2 out15_s2 vss {cw}
Cw_out15_s3 out15_s3 vss {cw}
Cw_d16_15 d16_15 vss {cw}
Cw_out15_fb out15_fb vss {cw}
Cw_out15_s4 out15_s4 vss {cw}
.ends tspc_demux
