.subckt clk_div ph0 clk_2g clk_2gb clk_word clk_word_logic vdd vss
.param cw={0.15f*wire_scale*cap_scale} aj=2.1e-16 pj=79n

* DIVIDE PH0 BY 2
Nhalf_in_p half_s1 half_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on half_qb
Nhalf_ck_p half_x ph0 half_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: keeps the ph0 load near 0.3 fF
Nhalf_in_n half_x half_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on half_qb
Nhalf_pre_p half_y ph0 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: y recharges well within the low phase
Nhalf_ev_n half_y half_x half_s2 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: short clock to output
Nhalf_foot_n half_s2 ph0 vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: matches the evaluate device
Nhalf_out_p half_qb half_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: drives both clock drivers and its own input
Nhalf_ck_n half_qb ph0 half_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: as the pull-up
Nhalf_out_n half_s3 half_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: as the pull-up

* CLK_2G DRIVER
Ng1_p half_g1 half_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on half_qb, sets the clk_2g delay
Ng1_n half_g1 half_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on half_qb, sets the clk_2g delay
Ntrue_p clk_2g half_g1 vdd vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} $ 6 fins: sixteen output flops (about 5 fF), 20 ps edges
Ntrue_n clk_2g half_g1 vss vss nmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} $ 6 fins: sixteen output flops (about 5 fF), 20 ps edges

* CLK_2GB DRIVER
* Three stages against two on clk_2g, so that both 2 GHz clocks rise about 45 ps after ph0.
Nb1_p half_b1 half_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on half_qb
Nb1_n half_b1 half_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on half_qb
Nb2_p half_b2 half_b1 vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: delay stage
Nb2_n half_b2 half_b1 vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: delay stage
Nbar_p clk_2gb half_b2 vdd vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: eight early flops and the word divider (about 2.5 fF)
Nbar_n clk_2gb half_b2 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: eight early flops and the word divider (about 2.5 fF)

* DIVIDE CLK_2GB BY 2
* Clocked from clk_2gb so that clk_word edges fall midway between the d16 changes on clk_2g.
Nword_in_p word_s1 word_qb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on word_qb
Nword_ck_p word_x clk_2gb word_s1 vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: small share of the clk_2gb load
Nword_in_n word_x word_qb vss vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: light load on word_qb
Nword_pre_p word_y clk_2gb vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: y recharges well within the low phase
Nword_ev_n word_y word_x word_s2 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: short clock to output
Nword_foot_n word_s2 clk_2gb vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: matches the evaluate device
Nword_out_p word_qb word_y vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: drives both clk_word drivers
Nword_ck_n word_qb clk_2gb word_s3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: as the pull-up
Nword_out_n word_s3 word_y vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: as the pull-up

* CLK_WORD DRIVER OF THE PIS
Nword_p clk_word word_qb vdd vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: the code latches of the four PIs, 32 gate fins
Nword_n clk_word word_qb vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: the code latches of the four PIs, 32 gate fins

* CLK_WORD DRIVER OF THE LOGIC
* The routed logic puts 7.4 fF on its clock, and the sixteen d16 wires couple 8 fF more onto it (twice that
* with doubled wire loads). A driver of its own keeps that load and the coupling off the PIs' clk_word.
* Three stages from word_qb load word_qb with 4 fins, where one large inverter would load it with 16 or more
* and slow the PIs' clk_word with it.
Nlogic1_p logic_a word_qb vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: light load on word_qb
Nlogic1_n logic_a word_qb vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: light load on word_qb
Nlogic2_p logic_b logic_a vdd vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} $ 6 fins: fan-out of 3 between stages
Nlogic2_n logic_b logic_a vss vss nmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} $ 6 fins: fan-out of 3 between stages
Nlogic3_p clk_word_logic logic_b vdd vdd pmos_lvt nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} $ 16 fins: 15 fF of pins, wire and d16 coupling, about 1 fF a fin
Nlogic3_n clk_word_logic logic_b vss vss nmos_lvt nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} $ 16 fins: 15 fF of pins, wire and d16 coupling, about 1 fF a fin

* WIRE
Cw_half_s1 half_s1 vss {cw}
Cw_half_x half_x vss {cw}
Cw_half_y half_y vss {cw}
Cw_half_s2 half_s2 vss {cw}
Cw_half_s3 half_s3 vss {cw}
Cw_half_qb half_qb vss {cw}
Cw_half_g1 half_g1 vss {cw}
Cw_half_b1 half_b1 vss {cw}
Cw_half_b2 half_b2 vss {cw}
Cw_clk_2g clk_2g vss {cw}
Cw_clk_2gb clk_2gb vss {cw}
Cw_word_s1 word_s1 vss {cw}
Cw_word_x word_x vss {cw}
Cw_word_y word_y vss {cw}
Cw_word_s2 word_s2 vss {cw}
Cw_word_s3 word_s3 vss {cw}
Cw_word_qb word_qb vss {cw}
Cw_clk_word clk_word vss {cw}
Cw_logic_a logic_a vss {cw}
Cw_logic_b logic_b vss {cw}
Cw_clk_word_logic clk_word_logic vss {cw}
.ends clk_div
