prelock pi bench, one interpolator through a turn of codes into its slice loads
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

* WORD CLOCK AND CODE BUS FROM THE BENCH
Rword word_source word {500*res_scale}
Rsel1 sel1_source sel1 {1k*res_scale}
Rsel0 sel0_source sel0 {1k*res_scale}
Rwt4 wt4_source wt4 {1k*res_scale}
Rwt3 wt3_source wt3 {1k*res_scale}
Rwt2 wt2_source wt2 {1k*res_scale}
Rwt1 wt1_source wt1 {1k*res_scale}
Rwt0 wt0_source wt0 {1k*res_scale}

* INTERPOLATOR AND PHASE BUFFERS
xpi c0 c90 c180 c270 word sel1 sel0 wt4 wt3 wt2 wt1 wt0 out outb vdd 0 pi
xbuf out ph vdd 0 phase_buf
xbufb outb phb vdd 0 phase_buf

* LOADS OF PI 0 IN THE SLICE
* A sampler clock pin on each phase, with static inputs, and the divider behind its own buffer on
* out beside a dummy buffer on outb. The divider's own outputs carry the demux flops and the logic
* as capacitance, because only its clock pin is of interest here.
Vinp sampler_inp 0 0.46
Vinn sampler_inn 0 0.44
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
xs sampler_inp sampler_inn ph trim_high trim_low trim_low trim_low trim_low trim_low trim_low d0 dn0 vdd 0 sampler
xsb sampler_inp sampler_inn phb trim_high trim_low trim_low trim_low trim_low trim_low trim_low d4 dn4 vdd 0 sampler
xbuf_div out ph_div vdd 0 phase_buf
xbufb_dummy outb dummy vdd 0 phase_buf
xdiv ph_div clk_2g clk_2gb div_word div_word_logic vdd 0 clk_div
C2g clk_2g 0 {5f*cap_scale}
C2gb clk_2gb 0 {2.5f*cap_scale}
Cdiv_word div_word 0 {3f*cap_scale}
Cdiv_word_logic div_word_logic 0 {1.83f+5.555f*wire_scale*cap_scale}

.control
save v(ph) v(phb) v(xpi.mix) v(xpi.win) v(xpi.odd_sel) v(xpi.even_sel) v(xpi.b4) v(xpi.b3) v(xpi.b2) v(xpi.b1) v(xpi.b0) v(xpi.par)
tran 1p @TSTOP@ 0 @STEP@ uic
let ph = v(ph)
let phb = v(phb)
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
settype notype ph phb mix win latch_odd_sel latch_even_sel latch_b4 latch_b3 latch_b2 latch_b1 latch_b0 latch_par
write @RAW@ ph phb mix win latch_odd_sel latch_even_sel latch_b4 latch_b3 latch_b2 latch_b1 latch_b0 latch_par
let tend = time[length(time)-1]
echo "run_tend = $&tend"
rusage time tranpoints
.endc
.end
