.subckt pi ck0 ck90 ck180 ck270 clk_word sel1 sel0 wt4 wt3 wt2 wt1 wt0 out outb vdd vss
.param cw={0.15f*wire_scale*cap_scale} aj=2.1e-16 pj=79n

* CODE MAPPING
* Code c (0..127) lies c/64 UI after code 0, 32 codes a quadrant. The even mux takes ck0 or ck180,
* the odd mux ck90 or ck270, and each set weight bit drives its cell from the odd input:
*   sel1 = c[6]
*   sel0 = c[6] ^ c[5]
*   wt[4:0] = c[4:0] ^ {5{c[5]}}
* sel1 picks ck270 and sel0 picks ck180. The unit cell sits on the odd input when sel1 ^ sel0 is set.
* Only one sel bit moves at a quadrant crossing, and wt does not move there.

* QUADRANT CROSSING
* A mux that moves swaps its line between complementary clocks, so the line flips under its cells.
* While a sel bit on the bus differs from its latch, the weight latches take every cell onto the
* line that stays (code 32, 64, 96 or 0, between the old code and the new one). The sel latch then
* follows the bus while every window is held shut, and the code itself loads in the next window of
* the new pair that the blend window allows.

* SEL LATCHES
* Open while every cell sits on the line that stays, whatever clk_word does.
Nl6_tn sel1 pe odd_sel vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ flips the sel latch and its mux load within 60 ps at ss
Nl6_tp sel1 en1n odd_sel vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl6_i_p odd_seln odd_sel vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl6_i_n odd_seln odd_sel vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl6_k_p odd_sel odd_seln vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ keeper, weaker than the pass gate
Nl6_k_n odd_sel odd_seln vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl5_tn sel0 po even_sel vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl5_tp sel0 en0n even_sel vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl5_i_p even_seln even_sel vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl5_i_n even_seln even_sel vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl5_k_p even_sel even_seln vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl5_k_n even_sel even_seln vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* PENDING SEL BITS
Nbus1_p sel1n sel1 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbus1_n sel1n sel1 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbus0_p sel0n sel0 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbus0_n sel0n sel0 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Np1_an sel1n odd_sel p1 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np1_ap sel1n odd_seln p1 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np1_bn sel1 odd_seln p1 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np1_bp sel1 odd_sel p1 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np0_an sel0n even_sel p0 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np0_ap sel0n even_seln p0 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np0_bn sel0 even_seln p0 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np0_bp sel0 even_sel p0 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np0n_p p0n p0 vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np0n_n p0n p0 vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nsame_pa samea p0 vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nsame_pb same p1 samea vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nsame_na same p0 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nsame_nb same p1 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nsamen_p samen same vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nsamen_n samen same vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* PARK
* A pending sel0 sets every weight input (all cells on the odd line), a pending sel1 alone clears
* them (all on the even line). The bus side is cut meanwhile, so nothing fights.
Nclr_n clr p0n vss vss nmos_lvt nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} $ sel0 comes first, which only matters at power-up

* WEIGHT LATCHES
* Open only while clk_word is high and the blend window is open.
Nl4_gn wt4 same b4_in vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ wide, so the bus side does not slow the 16-unit latch
Nl4_gp wt4 samen b4_in vdd pmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nl4_s b4_in p0n vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl4_c b4_in p1 clr vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl4_tn b4_in load b4 vss nmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nl4_tp b4_in loadn b4 vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nl4_i_p b4n b4 vdd vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} $ pass gates of the 16-unit cell
Nl4_i_n b4n b4 vss vss nmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nl4_k_p b4 b4n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl4_k_n b4 b4n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl3_gn wt3 same b3_in vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ two pass gates in series, so each is wide enough to flip the latch at ss
Nl3_gp wt3 samen b3_in vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl3_s b3_in p0n vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl3_c b3_in p1 clr vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl3_tn b3_in load b3 vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl3_tp b3_in loadn b3 vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl3_i_p b3n b3 vdd vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl3_i_n b3n b3 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl3_k_p b3 b3n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl3_k_n b3 b3n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl2_gn wt2 same b2_in vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl2_gp wt2 samen b2_in vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl2_s b2_in p0n vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl2_c b2_in p1 clr vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl2_tn b2_in load b2 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl2_tp b2_in loadn b2 vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl2_i_p b2n b2 vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl2_i_n b2n b2 vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl2_k_p b2 b2n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl2_k_n b2 b2n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl1_gn wt1 same b1_in vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl1_gp wt1 samen b1_in vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl1_s b1_in p0n vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl1_c b1_in p1 clr vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl1_tn b1_in load b1 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl1_tp b1_in loadn b1 vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl1_i_p b1n b1 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl1_i_n b1n b1 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl1_k_p b1 b1n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl1_k_n b1 b1n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl0_gn wt0 same b0_in vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl0_gp wt0 samen b0_in vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl0_s b0_in p0n vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl0_c b0_in p1 clr vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl0_tn b0_in load b0 vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl0_tp b0_in loadn b0 vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl0_i_p b0n b0 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl0_i_n b0n b0 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl0_k_p b0 b0n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl0_k_n b0 b0n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* UNIT CELL SIDE
* Latched with the weights, from the parity of the sel latches, so that it moves only in a window.
Npb_p odd_selb odd_seln vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ the XNOR's data comes from drivers, since charge shared off the latch node dipped odd_sel to 0.5 V when sel0 moved
Npb_n odd_selb odd_seln vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npx_an odd_selb even_sel parx vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npx_ap odd_selb even_seln parx vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npx_bn odd_seln even_seln parx vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npx_bp odd_seln even_sel parx vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npd_p par_d parx vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ buffered, since three pass gates in a row do not flip the latch at ss
Npd_n par_d parx vss vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlu_gn par_d same par_in vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlu_gp par_d samen par_in vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlu_s par_in p0n vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlu_c par_in p1 clr vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlu_tn par_in load par vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlu_tp par_in loadn par vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlu_i_p parn par vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nlu_i_n parn par vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nlu_k_p par parn vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nlu_k_n par parn vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* SEL LATCH ENABLES
* sel0 follows the bus while every cell sits on the odd line, and sel1 while every cell sits on the
* even line. The cells' side is read back from the latches, so a latch that finishes late holds the
* mux.
Nao_p ao b4 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nao_q ao b3 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nao_r ao b2 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nao_a ao b4 aoa vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nao_b aoa b3 aob vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nao_c aob b2 vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nbo_p bo b1 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbo_q bo b0 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbo_r bo par vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbo_a bo b1 boa vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nbo_b boa b0 bob vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nbo_c bob par vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npo_pa poa ao vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ also opens the sel0 latch
Npo_pb po bo poa vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Npo_na po ao vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npo_nb po bo vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nen0n_p en0n po vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nen0n_n en0n po vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

Nae_p ae b4n vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nae_q ae b3n vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nae_r ae b2n vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nae_a ae b4n aea vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nae_b aea b3n aeb vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nae_c aeb b2n vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nbe_p be b1n vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbe_q be b0n vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbe_r be parn vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nbe_a be b1n bea vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nbe_b bea b0n beb vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nbe_c beb parn vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npe_pa pea ae vdd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Npe_pb pe be pea vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Npe_na pe ae vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npe_nb pe be vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nen1n_p en1n pe vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nen1n_n en1n pe vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* STALL
* Once the cells are parked for a pending sel bit, every window is held shut until the mux has
* moved, so no load is open while a line flips. The hold ends two stages after the sel latch has
* flipped. The word clock guard still sees the window shut and passes clk_word, so the code loads in
* the first window of the new pair. At ss the old pair's next low window can still open for about
* 40 ps while the mux settles (62 to 66), and a hold of four stages made that upward crossing's code
* load after clk_word fell.
Npd0_p p0y p0 vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npd0_n p0y p0 vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npx0_p p0x p0y vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npx0_n p0x p0y vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npd1_p p1y p1 vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npd1_n p1y p1 vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npx1_p p1x p1y vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npx1_n p1x p1y vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nst_pa sta p0x vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_pb sta po vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_pc stalln p1x sta vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_pd stalln p0n sta vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_pe stalln pe sta vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_na stalln p0x stb vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_nb stb po vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_nc stalln p1x stc vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_nd stc p0n std vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nst_ne std pe vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* QUADRANT MUXES
Nme0_ip me0p ck0 vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ same gate load on every clock, whatever the code
Nme0_sp evenn even_sel me0p vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nme0_sn evenn even_seln me0n vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nme0_in me0n ck0 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nme1_ip me1p ck180 vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nme1_sp evenn even_seln me1p vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nme1_sn evenn even_sel me1n vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nme1_in me1n ck180 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo0_ip mo0p ck90 vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo0_sp oddn odd_sel mo0p vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo0_sn oddn odd_seln mo0n vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo0_in mo0n ck90 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo1_ip mo1p ck270 vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo1_sp oddn odd_seln mo1p vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo1_sn oddn odd_sel mo1n vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmo1_in mo1n ck270 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}

* LINE DRIVERS
* Two stages, so that the window taps lead the lines the cells see. The line delay grows with the
* weight on that line, which bows mid codes early and brings the lightly loaded later line ahead at a
* quadrant's low codes. That cancels part of the S of the mixing node at ff, whose low codes cross first.
Nevenp_p evenp evenn vdd vdd pmos_slvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nevenp_n evenp evenn vss vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Noddp_p oddp oddn vdd vdd pmos_slvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Noddp_n oddp oddn vss vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Neven_p even evenp vdd vdd pmos_slvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ 8 fins: ff spacing under 0.05 UI, ss still under it; slvt so the loaded line rises as fast as it falls at ss
Neven_n even evenp vss vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nodd_p odd oddp vdd vdd pmos_slvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nodd_n odd oddp vss vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}

* MIXING CELLS
* Each cell picks a line through a pass-gate pair and drives the mixing node with an inverter and a
* resistor, both sized by its weight. Inside a window both lines sit at the same level, so a cell
* that changes side keeps its gate where it was and adds no charge to the node.
* The resistors make the node a linear RC network. Its time constant (about 230 ps at tt, 150 ps
* at ff) is long against the 62.5 ps input spacing, so the node ramps nearly straight through the
* crossing and the two inputs add in proportion to their weights. Its mean is fixed at the divider
* level whatever the code.
Nc0_on g0 b0 odd vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc0_op g0 b0n odd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc0_en g0 b0n even vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc0_ep g0 b0 even vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc0_d_p dc0 g0 vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc0_d_n dc0 g0 vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Rc0 dc0 mix {40k*res_scale} $ 40 kohm a unit, several times the fin's on-resistance

Nc1_on g1 b1 odd vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc1_op g1 b1n odd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc1_en g1 b1n even vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc1_ep g1 b1 even vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nc1_d_p dc1 g1 vdd vdd pmos_rvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nc1_d_n dc1 g1 vss vss nmos_rvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Rc1 dc1 mix {40k/2*res_scale}

Nc2_on g2 b2 odd vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nc2_op g2 b2n odd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nc2_en g2 b2n even vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nc2_ep g2 b2 even vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nc2_d_p dc2 g2 vdd vdd pmos_rvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nc2_d_n dc2 g2 vss vss nmos_rvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Rc2 dc2 mix {40k/4*res_scale}

Nc3_on g3 b3 odd vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nc3_op g3 b3n odd vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nc3_en g3 b3n even vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nc3_ep g3 b3 even vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nc3_d_p dc3 g3 vdd vdd pmos_rvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nc3_d_n dc3 g3 vss vss nmos_rvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Rc3 dc3 mix {40k/8*res_scale}

Nc4_on g4 b4 odd vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nc4_op g4 b4n odd vdd pmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nc4_en g4 b4n even vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nc4_ep g4 b4 even vdd pmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nc4_d_p dc4 g4 vdd vdd pmos_rvt nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}
Nc4_d_n dc4 g4 vss vss nmos_rvt nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}
Rc4 dc4 mix {40k/16*res_scale}

Ncu_on gu par odd vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Ncu_op gu parn odd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Ncu_en gu parn even vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Ncu_ep gu par even vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Ncu_d_p dcu gu vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ unit of one fin
Ncu_d_n dcu gu vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Rcu dcu mix {40k*res_scale}

Cmix mix vss {140f*cap_scale} $ 0.12 V swing at ss, no clipping at ff

* BLEND WINDOW
* Taken from the mux outputs and the first line stage, which lead the lines by one or two stages.
* Codes load where both lines are low. A crossing that waits to park may use a window where both
* lines are high as well, which parks an upward crossing early enough for the mux to move and the
* code to load within one clk_word high half. Once parked, high windows are shut again, so none
* opens as the hold after the mux's move ends.
Nwin_pa wp evenn vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_pb wp oddn vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_pe wp high vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_pc winn evenp wp vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_pd winn oddp wp vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_ps winn stalln vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_na winn evenn wna vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_nb wna oddn wnq vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_ne wnq high wnf vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_nc winn evenp wnb vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_nd wnb oddp wnf vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_nf wnf stalln vss vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Nwin_p win winn vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nwin_n win winn vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* high windows: a pending sel bit whose cells are not parked yet
Nhigh_pa hga same vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhigh_pb hgb po hga vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhigh_pc high pe hgb vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhigh_na high same vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nhigh_nb high po vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nhigh_nc high pe vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* WORD CLOCK GUARD
* clk_word passes only while the window is shut, so the load enable is a whole window or nothing.
* The guard stores clk_word inverted on holdn. Its pass gate is fed from the local wordn inverter and
* its keeper is clocked off while the pass gate is on, so writing it is not a ratioed fight. A static
* keeper fed straight from clk_word shorted the shared clk_word driver to ground in every PI whose
* guard held a 0, and at tt with wire_scale 2 clk_word sagged to 0.44 V so that no guard could flip.
Nwordn_p wordn clk_word vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the guard and cuts the enable at the clk_word fall
Nwordn_n wordn clk_word vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_tn wordn winn holdn vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ fed from wordn, so clk_word sees only gates
Nhold_tp wordn win holdn vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_p hold holdn vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ drives the keeper alone
Nhold_n hold holdn vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nhold_kp holdn hold hkp vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ keeper, off while the window is open
Nhold_kpe hkp winn vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nhold_kn holdn hold hkn vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nhold_kne hkn win vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* LOAD ENABLE
* clk_word itself cuts the enable at its falling edge, before the new code is launched.
Nld_pa lpa wordn vdd vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nld_pb lpb holdn lpa vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nld_pc load winn lpb vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nld_na load wordn vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nld_nb load holdn vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nld_nc load winn vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nloadn_p loadn load vdd vdd pmos_lvt nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj}
Nloadn_n loadn load vss vss nmos_lvt nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj}
Nld_nd load wordn vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ with Nld_na, pulls the latch gates down quickly after the clk_word fall

* OUTPUT
* The sharpener is AC coupled, and its input rests at the trip point of a replica of its first
* stage. It therefore cuts the mixing node at its mean whatever the duty of its own output, which
* holds out and outb 125 ps apart at every corner.
* The replica alone settles too slowly after power-up, while the mixing node mean is still rising.
* A weak feedback from lagn turns the bias into a duty loop with gain, so it settles within about
* 1.5 ns at ss. Its weight against the replica is small, so the duty error it leaves is small too.
* Two gain stages drive every code into limiting before its crossing. A single small stage acted as a
* low-pass filter, rounded the corners of the node waveform and bowed the phase by 3 ps at ss.
Cac mix sin {20f*cap_scale}
Rbias sin vm {10k*res_scale} $ bias settling at ss traded against high-pass droop at ff
Nrep_p vm vm vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ stiff enough not to slow the bias settling
Nrep_n vm vm vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Rfb sin lagn {80k*res_scale} $ stronger feedback settles faster but offsets the threshold and bows ff
Nsharp_p sharp sin vdd vdd pmos_slvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ bandwidth against its light load
Nsharp_n sharp sin vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Namp_p amp sharp vdd vdd pmos_slvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ second gain stage, drives both output paths
Namp_n amp sharp vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nlag_p lagn amp vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ sets out against outb at ss
Nlag_n lagn amp vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Npass_n lead vdd amp vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ stands in for an inverter delay, one fin to match the slower lag path
Npass_p lead vss amp vdd pmos_slvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ slvt puts the outb rise back where the lvt outb pull-down had it
* amp follows sin, so out takes the two-inverter path and outb the pass gate.
Noutb_p outb lead vdd vdd pmos_slvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Noutb_n outb lead vss vss nmos_slvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ slvt, because lvt left the outb high half 3.7 ps long at ss
Nout_p out lagn vdd vdd pmos_slvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nout_n out lagn vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* WIRE
Cw_load load vss {cw}
Cw_odd_sel odd_sel vss {cw}
Cw_loadn loadn vss {cw}
Cw_odd_seln odd_seln vss {cw}
Cw_even_sel even_sel vss {cw}
Cw_even_seln even_seln vss {cw}
Cw_b4 b4 vss {cw}
Cw_b4n b4n vss {cw}
Cw_b3 b3 vss {cw}
Cw_b3n b3n vss {cw}
Cw_b2 b2 vss {cw}
Cw_b2n b2n vss {cw}
Cw_b1 b1 vss {cw}
Cw_b1n b1n vss {cw}
Cw_b0 b0 vss {cw}
Cw_b0n b0n vss {cw}
Cw_par par vss {cw}
Cw_parn parn vss {cw}
Cw_me0p me0p vss {cw}
Cw_evenn evenn vss {cw}
Cw_me0n me0n vss {cw}
Cw_me1p me1p vss {cw}
Cw_me1n me1n vss {cw}
Cw_mo0p mo0p vss {cw}
Cw_oddn oddn vss {cw}
Cw_mo0n mo0n vss {cw}
Cw_mo1p mo1p vss {cw}
Cw_mo1n mo1n vss {cw}
Cw_evenp evenp vss {cw}
Cw_oddp oddp vss {cw}
Cw_even even vss {cw}
Cw_odd odd vss {cw}
Cw_g0 g0 vss {cw}
Cw_dc0 dc0 vss {cw}
Cw_mix mix vss {cw}
Cw_g1 g1 vss {cw}
Cw_dc1 dc1 vss {cw}
Cw_g2 g2 vss {cw}
Cw_dc2 dc2 vss {cw}
Cw_g3 g3 vss {cw}
Cw_dc3 dc3 vss {cw}
Cw_g4 g4 vss {cw}
Cw_dc4 dc4 vss {cw}
Cw_gu gu vss {cw}
Cw_dcu dcu vss {cw}
Cw_winn winn vss {cw}
Cw_win win vss {cw}
Cw_hold hold vss {cw}
Cw_holdn holdn vss {cw}
Cw_hkp hkp vss {cw}
Cw_hkn hkn vss {cw}
Cw_wordn wordn vss {cw}
Cw_lpa lpa vss {cw}
Cw_lpb lpb vss {cw}
Cw_sharp sharp vss {cw}
Cw_vm vm vss {cw}
Cw_amp amp vss {cw}
Cw_sin sin vss {cw}
Cw_lagn lagn vss {cw}
Cw_lead lead vss {cw}
Cw_out out vss {cw}
Cw_outb outb vss {cw}
Cw_sel1n sel1n vss {cw}
Cw_sel0n sel0n vss {cw}
Cw_p1 p1 vss {cw}
Cw_p0 p0 vss {cw}
Cw_p0n p0n vss {cw}
Cw_samea samea vss {cw}
Cw_same same vss {cw}
Cw_samen samen vss {cw}
Cw_clr clr vss {cw}
Cw_b4_in b4_in vss {cw}
Cw_b3_in b3_in vss {cw}
Cw_b2_in b2_in vss {cw}
Cw_b1_in b1_in vss {cw}
Cw_b0_in b0_in vss {cw}
Cw_parx parx vss {cw}
Cw_par_d par_d vss {cw}
Cw_par_in par_in vss {cw}
Cw_ao ao vss {cw}
Cw_aoa aoa vss {cw}
Cw_aob aob vss {cw}
Cw_bo bo vss {cw}
Cw_boa boa vss {cw}
Cw_bob bob vss {cw}
Cw_en0n en0n vss {cw}
Cw_ae ae vss {cw}
Cw_aea aea vss {cw}
Cw_aeb aeb vss {cw}
Cw_be be vss {cw}
Cw_bea bea vss {cw}
Cw_beb beb vss {cw}
Cw_en1n en1n vss {cw}
Cw_po po vss {cw}
Cw_poa poa vss {cw}
Cw_pe pe vss {cw}
Cw_pea pea vss {cw}
Cw_wnb wnb vss {cw}
Cw_sta sta vss {cw}
Cw_stb stb vss {cw}
Cw_stc stc vss {cw}
Cw_std std vss {cw}
Cw_stalln stalln vss {cw}
Cw_wp wp vss {cw}
Cw_wna wna vss {cw}
Cw_wnq wnq vss {cw}
Cw_wnf wnf vss {cw}
Cw_odd_selb odd_selb vss {cw}
Cw_p0y p0y vss {cw}
Cw_p0x p0x vss {cw}
Cw_p1y p1y vss {cw}
Cw_p1x p1x vss {cw}
Cw_high high vss {cw}
Cw_hga hga vss {cw}
Cw_hgb hgb vss {cw}
.ends pi
