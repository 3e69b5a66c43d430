prelock pi bench, code steps with clk_word from the divider on ph0
.include @HEADER@
.include @NETLIST@
.include @SOURCES@

* The bench runs a 3 ps maximum step. Against 1 ps at ss every phase moved by 0.49 ps and the
* phases against each other by at most 0.08 ps.
.options klu

* SUPPLY
* The clock path powers up from zero, because the code latches have no DC operating point.
Vsup vdd 0 PWL(0 0 100p {vdd})

* CLOCK RECEIVERS
* Each receiver also drives the muxes of the three other PIs of the slice, here one inverter
* with their fins.
xrx0 ck0 c0 vdd 0 clk_rx
xrx90 ck90 c90 vdd 0 clk_rx
xrx180 ck180 c180 vdd 0 clk_rx
xrx270 ck270 c270 vdd 0 clk_rx
Nmux0_p mux0 c0 vdd vdd pmos_slvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Nmux0_n mux0 c0 0 0 nmos_lvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Nmux90_p mux90 c90 vdd vdd pmos_slvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Nmux90_n mux90 c90 0 0 nmos_lvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Nmux180_p mux180 c180 vdd vdd pmos_slvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Nmux180_n mux180 c180 0 0 nmos_lvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Nmux270_p mux270 c270 vdd vdd pmos_slvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Nmux270_n mux270 c270 0 0 nmos_lvt nfin=9 asej=1.89e-15 adej=1.89e-15 psej=711n pdej=711n
Cw_mux0 mux0 0 {0.15f*wire_scale*cap_scale}
Cw_mux90 mux90 0 {0.15f*wire_scale*cap_scale}
Cw_mux180 mux180 0 {0.15f*wire_scale*cap_scale}
Cw_mux270 mux270 0 {0.15f*wire_scale*cap_scale}

* CODE BUS FROM THE LOGIC STAND-IN
Rsel1 sel1_source sel1 {1k*res_scale}
Rsel0 sel0_source sel0 {1k*res_scale}
Rwt4 wt4_source wt4 {1k*res_scale}
Rwt3 wt3_source wt3 {1k*res_scale}
Rwt2 wt2_source wt2 {1k*res_scale}
Rwt1 wt1_source wt1 {1k*res_scale}
Rwt0 wt0_source wt0 {1k*res_scale}

* INTERPOLATOR AND PHASE BUFFERS
xpi c0 c90 c180 c270 clk_word sel1 sel0 wt4 wt3 wt2 wt1 wt0 out outb vdd 0 pi
xbuf out ph vdd 0 phase_buf
xbufb outb phb vdd 0 phase_buf

* LOADS OF PI 0 IN THE SLICE
* A sampler clock pin on each phase, and the divider behind its own buffer on out beside a dummy
* buffer on outb.
Vinp sampler_inp 0 0.46
Vinn sampler_inn 0 0.44
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
xs sampler_inp sampler_inn ph trim_high trim_low trim_low trim_low trim_low trim_low trim_low d0 dn0 vdd 0 sampler
xsb sampler_inp sampler_inn phb trim_high trim_low trim_low trim_low trim_low trim_low trim_low d4 dn4 vdd 0 sampler

* DIVIDER
* clk_word also reaches the wordn inverters and holdn gates of the three other PIs' code latches,
* here one inverter with their fins. The logic has a clock driver of its own in the divider, loaded
* with the routed logic's clock pins and wire as in the lane. The d16 couplers of the lane are left
* out, because no d16 moves here.
xbuf_div out ph_div vdd 0 phase_buf
xbufb_dummy outb dummy vdd 0 phase_buf
xdiv ph_div clk_2g clk_2gb clk_word logic_clock vdd 0 clk_div
C2g clk_2g 0 {5f*cap_scale}
C2gb clk_2gb 0 {2.5f*cap_scale}
Nword_p word_other clk_word vdd vdd pmos_lvt nfin=12 asej=2.52e-15 adej=2.52e-15 psej=948n pdej=948n
Nword_n word_other clk_word 0 0 nmos_lvt nfin=12 asej=2.52e-15 adej=2.52e-15 psej=948n pdej=948n
Cw_word_other word_other 0 {0.15f*wire_scale*cap_scale}
Clogic_pins logic_clock 0 1.83f
Clogic_wire logic_clock 0 {5.555f*wire_scale*cap_scale}

.control
save v(ph) v(phb) v(out) v(outb) v(clk_word) v(xpi.mix) v(xpi.win) v(xpi.odd_sel) v(xpi.even_sel) v(xpi.b4) v(xpi.b3) v(xpi.b2) v(xpi.b1) v(xpi.b0) v(xpi.par) v(sel1) v(sel0) v(wt4) v(wt3) v(wt2) v(wt1) v(wt0)
tran 1p @TSTOP@ 0 @STEP@ uic
let ph = v(ph)
let phb = v(phb)
let out = v(out)
let outb = v(outb)
let word = v(clk_word)
let mix = v(xpi.mix)
let win = v(xpi.win)
let latch_odd_sel = v(xpi.odd_sel)
let latch_even_sel = v(xpi.even_sel)
let latch_b4 = v(xpi.b4)
let latch_b3 = v(xpi.b3)
let latch_b2 = v(xpi.b2)
let latch_b1 = v(xpi.b1)
let latch_b0 = v(xpi.b0)
let latch_par = v(xpi.par)
let bus_sel1 = v(sel1)
let bus_sel0 = v(sel0)
let bus_wt4 = v(wt4)
let bus_wt3 = v(wt3)
let bus_wt2 = v(wt2)
let bus_wt1 = v(wt1)
let bus_wt0 = v(wt0)
settype notype ph phb out outb word mix win latch_odd_sel latch_even_sel latch_b4 latch_b3 latch_b2 latch_b1 latch_b0 latch_par bus_sel1 bus_sel0 bus_wt4 bus_wt3 bus_wt2 bus_wt1 bus_wt0
write @RAW@ ph phb out outb word mix win latch_odd_sel latch_even_sel latch_b4 latch_b3 latch_b2 latch_b1 latch_b0 latch_par bus_sel1 bus_sel0 bus_wt4 bus_wt3 bus_wt2 bus_wt1 bus_wt0
let tend = time[length(time)-1]
echo "run_tend = $&tend"
rusage time tranpoints
.endc
.end
