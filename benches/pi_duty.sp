prelock duty probe, one interpolator at a held code into the loads of ph0 and ph4
.include @HEADER@
.include @CELLS@/clk_rx.sp
.include @CELLS@/pi.sp
.include @CELLS@/phase_buf.sp
.include @CELLS@/sampler.sp
.include @CELLS@/clk_div.sp
.options klu

* SUPPLY
Vsup vdd 0 PWL(0 0 100p {vdd})

* QUADRATURE CLOCKS
* 4 GHz rail to rail through 100 ohm with 33 ps edges, as in the pi bench.
Vck0 ck0_s 0 PULSE(0 {vdd} 0 33.333p 33.333p 91.667p 250p)
Vck90 ck90_s 0 PULSE(0 {vdd} 62.5p 33.333p 33.333p 91.667p 250p)
Vck180 ck180_s 0 PULSE(0 {vdd} 125p 33.333p 33.333p 91.667p 250p)
Vck270 ck270_s 0 PULSE(0 {vdd} 187.5p 33.333p 33.333p 91.667p 250p)
Rck0 ck0_s ck0 100
Rck90 ck90_s ck90 100
Rck180 ck180_s ck180 100
Rck270 ck270_s ck270 100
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

* HELD CODE AND WORD CLOCK
Vsel1 sel1 0 {@SEL1@*vdd}
Vsel0 sel0 0 {@SEL0@*vdd}
Vwt4 wt4 0 {@WT4@*vdd}
Vwt3 wt3 0 {@WT3@*vdd}
Vwt2 wt2 0 {@WT2@*vdd}
Vwt1 wt1 0 {@WT1@*vdd}
Vwt0 wt0 0 {@WT0@*vdd}
Vword word_s 0 PULSE(0 {vdd} 200p 20p 20p 480p 1n)
Rword word_s word 500

* INTERPOLATOR, PHASE BUFFERS AND LOADS
xpi c0 c90 c180 c270 word sel1 sel0 wt4 wt3 wt2 wt1 wt0 out outb vdd 0 pi
xbuf out ph vdd 0 phase_buf
xbufb outb phb vdd 0 phase_buf
Vinp sampler_inp 0 0.46
Vinn sampler_inn 0 0.44
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
xs sampler_inp sampler_inn ph trim_high trim_low trim_low trim_low trim_low trim_low trim_low d0 dn0 vdd 0 sampler
xsb sampler_inp sampler_inn phb trim_high trim_low trim_low trim_low trim_low trim_low trim_low d4 dn4 vdd 0 sampler
xbuf_div out ph_div vdd 0 phase_buf
xbufb_dummy outb dummy vdd 0 phase_buf
xdiv ph_div clk_2g clk_2gb div_word vdd 0 clk_div
C2g clk_2g 0 {5f*cap_scale}
C2gb clk_2gb 0 {2.5f*cap_scale}
Cdiv_word div_word 0 {3f*cap_scale}

* EDGES
* Three rising and falling crossings of each node after the duty loop has settled.
.control
tran 1p @TSTOP@ 0 @STEP@ uic
foreach node out outb ph phb ph_div dummy xpi.lagn xpi.lead
  meas tran r1 when v($node)=@HALF@ rise=1 td=@TD@
  meas tran r2 when v($node)=@HALF@ rise=2 td=@TD@
  meas tran r3 when v($node)=@HALF@ rise=3 td=@TD@
  meas tran f1 when v($node)=@HALF@ fall=1 td=@TD@
  meas tran f2 when v($node)=@HALF@ fall=2 td=@TD@
  meas tran f3 when v($node)=@HALF@ fall=3 td=@TD@
  echo "edges $node $&r1 $&r2 $&r3 $&f1 $&f2 $&f3"
end
let tend = time[length(time)-1]
echo "run_tend = $&tend"
rusage time
.endc
.end
