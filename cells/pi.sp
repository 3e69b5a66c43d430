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

* CODE LATCHES
* Open only while clk_word is high and both selected inputs are at the same level.
Nl6_tn sel1 load odd_sel vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl6_tp sel1 loadn odd_sel vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl6_i_p odd_seln odd_sel vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl6_i_n odd_seln odd_sel vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl6_k_p odd_sel odd_seln vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ keeper, weaker than the pass gate
Nl6_k_n odd_sel odd_seln vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl5_tn sel0 load even_sel vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl5_tp sel0 loadn even_sel vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl5_i_p even_seln even_sel vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl5_i_n even_seln even_sel vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl5_k_p even_sel even_seln vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl5_k_n even_sel even_seln vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl4_tn wt4 load b4 vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl4_tp wt4 loadn b4 vdd pmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nl4_i_p b4n b4 vdd vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} $ pass gates of the 16-unit cell
Nl4_i_n b4n b4 vss vss nmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nl4_k_p b4 b4n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl4_k_n b4 b4n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl3_tn wt3 load b3 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl3_tp wt3 loadn b3 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl3_i_p b3n b3 vdd vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl3_i_n b3n b3 vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nl3_k_p b3 b3n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl3_k_n b3 b3n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl2_tn wt2 load b2 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl2_tp wt2 loadn b2 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl2_i_p b2n b2 vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl2_i_n b2n b2 vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl2_k_p b2 b2n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl2_k_n b2 b2n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl1_tn wt1 load b1 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl1_tp wt1 loadn b1 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl1_i_p b1n b1 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl1_i_n b1n b1 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl1_k_p b1 b1n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl1_k_n b1 b1n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

Nl0_tn wt0 load b0 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl0_tp wt0 loadn b0 vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nl0_i_p b0n b0 vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl0_i_n b0n b0 vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl0_k_p b0 b0n vdd vdd pmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nl0_k_n b0 b0n vss vss nmos_rvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* UNIT CELL PARITY
Npar_an odd_seln even_sel par vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npar_ap odd_seln even_seln par vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npar_bn odd_sel even_seln par vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Npar_bp odd_sel even_sel par vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nparn_p parn par vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nparn_n parn par vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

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
Nwin_pa wp evenn vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_pb wp oddn vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_pc winn evenp wp vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_pd winn oddp wp vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_na winn evenn wna vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_nb wna oddn vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_nc winn evenp wnb vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_nd wnb oddp vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin_p win winn vdd vdd pmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nwin_n win winn vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* WORD CLOCK GUARD
* clk_word passes only while the window is shut, so the load enable is a whole window or nothing.
* The guard stores clk_word inverted on guardn. Its pass gate is fed from the local wordn inverter and
* its keeper is clocked off while the pass gate is on, so writing it is not a ratioed fight. A static
* keeper fed straight from clk_word shorted the shared clk_word driver to ground in every PI whose
* guard held a 0, and at tt with wire_scale 2 clk_word sagged to 0.44 V so that no guard could flip.
* A clk_word rise just ahead of an opening can catch guardn mid-swing. The 2-fin inverter and keeper
* resolve it, and the enable takes the resolved level through holdn, never the guard node itself.
Nwordn_p wordn clk_word vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ drives the guard and cuts the enable at the clk_word fall
Nwordn_n wordn clk_word vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_tn wordn winn guardn vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ fed from wordn, so clk_word sees only gates
Nhold_tp wordn win guardn vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_p guard guardn vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_n guard guardn vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_kp guardn guard hkp vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ keeper, on only while the window is open
Nhold_kpe hkp winn vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_kn guardn guard hkn vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhold_kne hkn win vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* holdn is a NAND of the guard and clk_word, so clk_word low sets it at once, inside a window too
Nholdn_pa holdn guard vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nholdn_pb holdn clk_word vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nholdn_na holdn guard hna vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nholdn_nb hna clk_word vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* LOAD ENABLE
* A NOR of holdn and winn, whose two-high stack drives the latch gates to the rail within a window
* at ss, where a three-high stack of wordn, holdn and winn reached about 0.5 V and the latches of 16
* and 8 units finished after the window. The clk_word fall still cuts the enable before the new code
* is launched, through holdn and through wordn beside it.
Nld_pb lpb holdn vdd vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nld_pc load winn lpb vdd pmos_lvt nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nld_na load wordn vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nld_nb load holdn vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Nld_nc load winn vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nloadn_p loadn load vdd vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nloadn_n loadn load vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nld_nd load wordn vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ with Nld_na, pulls the latch gates down quickly after the clk_word fall

* OUTPUT
* The sharpener is AC coupled, and its input rests at the trip point of a replica of its first
* stage, moved by the duty correction below.
* The replica alone settles too slowly after power-up, while the mixing node mean is still rising.
* A weak feedback from lagn turns the bias into a fast duty loop with gain, ahead of the duty correction.
* Two gain stages drive every code into limiting before its crossing. A single small stage acted as a
* low-pass filter, rounded the corners of the node waveform and bowed the phase by 3 ps at ss.
Cac mix sin {20f*cap_scale}
Rbias sin vm {11k*res_scale} $ with Cvm, near the high-pass of 10 kohm into the old 3-fin replica; 4 to 8 kohm put ff spacing at 0.058 to 0.068 UI
Nrep_p vm vm vdd vdd pmos_slvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ 1 fin: about 10 kohm, the load the duty correction drives
Nrep_n vm vm vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
Cvm vm vss {10f*cap_scale} $ holds vm against a code-load kick on sin, which the 1-fin replica alone let through to a misplaced edge at ss
Rfb sin lagn {80k*res_scale} $ stronger feedback settles faster but offsets the threshold and bows ff
Nsharp_p sharp sin vdd vdd pmos_slvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ bandwidth against its light load; 3, 4 and 6 fins put ff spacing over 0.05 UI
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

* DUTY CORRECTION
* A threshold offset between the sharpener and its replica moves the two crossings of the slow sin
* waveform apart, about 1 ps a mV at ss, and out and outb feed half of the sampling phases each. The
* loop compares the means of out and outb, which swing rail to rail, and pulls vm until they are
* equal, so the offsets of the sharpener and the replica drop out. What is left is the offset of
* the amplifier below against a 1.3 V swing of the mean difference, about 0.2 ps a mV.
* The floating capacitor filters the difference alone, so the common mode follows out and outb
* quickly after power-up. Its time constant, against the sin bias pole, sets the damping.
Rdp out avp {200k*res_scale}
Rdn outb avn {200k*res_scale}
Cd avp avn {50f*cap_scale} $ about 25 ns on the difference, 20 times the sin pole, so the loop settles within 6 ns at ss
Rref vdd nbias {140k*res_scale}
Nbias nbias nbias vss vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntail tail nbias vss vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Ndp da avp tail vss nmos_slvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj} $ 128 fins: 1.8 mV sigma, and weak inversion for gain
Ndn db avn tail vss nmos_slvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}
* Every mirror is a stack of two, whose output resistance keeps the offset of the unequal drain
* voltages under 3 mV. Single devices left 5 to 8 mV.
Npa1 da da sa vdd pmos_lvt nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Npa2 sa da vdd vdd pmos_lvt nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Npao1 dc da sao vdd pmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj} $ 4 to 1, for loop gain
Npao2 sao da vdd vdd pmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}
Npb1 db db sb vdd pmos_lvt nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Npb2 sb db vdd vdd pmos_lvt nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Npbo1 vm db sbo vdd pmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}
Npbo2 sbo db vdd vdd pmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}
Nnc1 dc dc sc vss nmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}
Nnc2 sc dc vss vss nmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}
Nnco1 vm dc sco vss nmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}
Nnco2 sco dc vss vss nmos_lvt nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj}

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
Cw_wp wp vss {cw}
Cw_winn winn vss {cw}
Cw_wna wna vss {cw}
Cw_wnb wnb vss {cw}
Cw_win win vss {cw}
Cw_guard guard vss {cw}
Cw_guardn guardn vss {cw}
Cw_holdn holdn vss {cw}
Cw_hna hna vss {cw}
Cw_hkp hkp vss {cw}
Cw_hkn hkn vss {cw}
Cw_wordn wordn vss {cw}
Cw_lpb lpb vss {cw}
Cw_sharp sharp vss {cw}
Cw_vm vm vss {cw}
Cw_amp amp vss {cw}
Cw_sin sin vss {cw}
Cw_lagn lagn vss {cw}
Cw_lead lead vss {cw}
Cw_out out vss {cw}
Cw_outb outb vss {cw}
Cw_avp avp vss {cw}
Cw_avn avn vss {cw}
Cw_nbias nbias vss {cw}
Cw_tail tail vss {cw}
Cw_da da vss {cw}
Cw_db db vss {cw}
Cw_sa sa vss {cw}
Cw_sb sb vss {cw}
Cw_dc dc vss {cw}
Cw_sao sao vss {cw}
Cw_sbo sbo vss {cw}
Cw_sc sc vss {cw}
Cw_sco sco vss {cw}
.ends pi
