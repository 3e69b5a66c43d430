.subckt rx_frontend padp padn inp inn vdd vss
.param cw={0.15f*wire_scale*cap_scale} aj=2.1e-16 pj=79n

* PRIMARY CLAMPS
Nesd_np padp vss vss vss nmos_rvt nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} $ grounded gate, drain diode to vss, about 1.2 fF
Nesd_pp padp vdd vdd vdd pmos_rvt nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} $ gate at vdd, drain diode to vdd, about 1.2 fF
Nesd_nn padn vss vss vss nmos_rvt nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} $ mirror of padp
Nesd_pn padn vdd vdd vdd pmos_rvt nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} $ mirror of padp

* PAD
Cpad_p padp vss {146f*cap_scale} $ bond pad and routing, brings the side to 150 fF with the clamps
Cpad_n padn vss {146f*cap_scale}

* TERMINATION
Rterm_p padp ct {50*res_scale} $ 100 ohm differential
Rterm_n padn ct {50*res_scale}
Cct ct vss {1p*cap_scale} $ centre tap held AC-quiet, DC common mode comes from the TX

* SAMPLER FEED
Riso_p padp inp {25*res_scale} $ keeps pad charge off the sampler gates; 25 ohm with about 15 fF of load is a 400 GHz pole
Riso_n padn inn {25*res_scale}

* WIRE
Cw_padp padp vss {cw}
Cw_padn padn vss {cw}
Cw_ct ct vss {cw}
Cw_inp inp vss {cw}
Cw_inn inn vss {cw}
.ends rx_frontend
