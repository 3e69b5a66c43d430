.subckt phase_buf in out vdd vss
.param cw={0.15f*wire_scale*cap_scale} aj=2.1e-16 pj=79n

* FIRST STAGE
Nfirst_p mid in vdd vdd pmos_slvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} $ light load on the interpolator output
Nfirst_n mid in vss vss nmos_lvt nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}

* DRIVER
Nout_p out mid vdd vdd pmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ about 20 ps edges into one sampler clock pin or four retime flops, with wire
Nout_n out mid vss vss nmos_slvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ slvt against the slvt pull-up, because lvt made the high half 2 to 3 ps long

* WIRE
Cw_mid mid vss {cw}
Cw_out out vss {cw}
.ends phase_buf
