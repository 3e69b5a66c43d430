.subckt sampler inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
.param cw={0.15f*wire_scale*cap_scale} aj=2.1e-16 pj=79n

* INPUT PAIR AND TAIL
Ntail tail clk vss vss nmos_lvt nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} $ 24 fins: pair sources stay near ground, for speed and trim range
Nin_p xp inp tail vss nmos_slvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ slvt: most overdrive at 0.45 V CM at the slow corner
Nin_n xn inn tail vss nmos_slvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 4 fins: 10 mV sigma a device, well inside the trim range

* REGENERATIVE LATCH
Nlat_p latp latn xn vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nlat_n latn latp xp vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: light latch nodes, offset divided by the pair gain
Nload_p latp latn vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nload_n latn latp vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: holds the high node through evaluation

* PRECHARGE
Npre_lp latp clk vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npre_ln latn clk vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: low clock pin load
Npre_xp xp clk vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ 2 fins: with 1 the trim load is not fully restored and the decision depends on the last one
Npre_xn xn clk vdd vdd pmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* OFFSET TRIM
* Each bit is an NMOS varactor, gate on an integrating node and channel on the bit line, that loads its node while the line is low.
* The low bits load xn and trim6 loads xp through an inverter, so a higher code moves load from xn to xp and raises the trip point
* (the inp - inn at which outp goes high) by 1.2 to 2.7 mV a code at typical. Code 64 is no trim, code 63 is nearly the same.
* Varactors are used because an ideal capacitor as small as one step (tens of aF) would be swamped by the wire load of its switch node.
* Every bit line carries its varactor's channel charge each cycle, so it must be driven from a stiff static source.
Ntrim5 trim5 xn trim5 vss nmos_lvt nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Ntrim4 trim4 xn trim4 vss nmos_lvt nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}
Ntrim3 trim3 xn trim3 vss nmos_lvt nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Ntrim2 trim2 xn trim2 vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Ntrim1 trim1 xn trim1 vss nmos_lvt nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntrim0 trim0 xn trim0 vss nmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: the step
Ntrim6 trim6b xp trim6b vss nmos_lvt nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj} $ 64 fins against the 63 of the low bits centres code 64
Ninv_p trim6b trim6 vdd vdd pmos_lvt nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} $ 32 fins: a weaker driver lets trim6b follow xp and shifts the trip point at code 64
Ninv_n trim6b trim6 vss vss nmos_lvt nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}

* SR LATCH
* The latch nodes drive the bottom NMOS of each NAND, so their load does not depend on the held state (no hysteresis).
Nsr_pp1 outp latn vdd vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ 3 fins: fast rising output into the demux load
Nsr_pp2 outp outn vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin: holds only, so it barely fights the falling output
Nsr_pn1 outp outn sp vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 4 fins: the falling output follows the rising one, so the stack sets the settling time
Nsr_pn2 sp latn vss vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nsr_np1 outn latp vdd vdd pmos_lvt nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nsr_np2 outn outp vdd vdd pmos_lvt nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nsr_nn1 outn outp sn vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nsr_nn2 sn latp vss vss nmos_lvt nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}

* WIRE LOAD
Cw_tail tail vss {cw}
Cw_xp xp vss {cw}
Cw_xn xn vss {cw}
Cw_latp latp vss {cw}
Cw_latn latn vss {cw}
Cw_trim6b trim6b vss {cw}
Cw_sp sp vss {cw}
Cw_sn sn vss {cw}
Cw_outp outp vss {cw}
Cw_outn outn vss {cw}
.ends
