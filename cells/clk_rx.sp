.subckt clk_rx in out vdd vss
.param cw={0.15f*wire_scale*cap_scale} aj=2.1e-16 pj=79n

* INPUT STAGE
Nin_p mid in vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ light load on the 100 ohm feed
Nin_n mid in vss vss nmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}

* DRIVER
Nout_p out mid vdd vdd pmos_slvt nfin=10 asej={10*aj} adej={10*aj} psej={10*pj} pdej={10*pj} $ four interpolator muxes and their wire, 5 ps edges
Nout_n out mid vss vss nmos_lvt nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj} $ one fin short of the PMOS keeps the duty within 0.7 ps at every corner

* WIRE
Cw_mid mid vss {cw}
Cw_out out vss {cw}
.ends clk_rx
