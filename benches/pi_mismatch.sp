prelock PI mismatch bench, the clock path of the slice with drawn thresholds
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@
.include @SOURCES@

.options klu

* SUPPLIES
* The clock path powers up from zero, because the code latches and the divider have no DC operating point.
Vpi vdd_pi 0 PWL(0 0 100p {vdd})
Vclk vdd_clk 0 PWL(0 0 100p {vdd})
Vsamp vdd_samp 0 PWL(0 0 100p {vdd})
Vdig vdd_dig 0 PWL(0 0 100p {vdd})

* SAMPLERS
* Static inputs and trim code 64, so that the samplers are clock loads alone.
Vinp inp 0 0.46
Vinn inn 0 0.44
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0

* DEMULTIPLEXER AND LOGIC LOADS
* The retime flops put 24 gate fins on each of ph3_retime and ph7_retime, at about 0.04 fF a fin as for
* the 128 fins on clk_2g. clk_word carries the routed logic's pins and wire of benches/logic_loads.sp
* without the d16 coupling.
C2g clk_2g 0 {5f*cap_scale}
C2gb clk_2gb 0 {2.5f*cap_scale}
Cretime3 ph3_retime 0 {1f*cap_scale}
Cretime7 ph7_retime 0 {1f*cap_scale}
Cword_pins clk_word 0 1.83f
Cword_wire clk_word 0 {5.555f*wire_scale*cap_scale}

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
tran 1p @TSTOP@ 0 @STEP@ uic
write @RAW@ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
let tend = time[length(time)-1]
echo "run_tend = $&tend"
rusage time tranpoints
.endc
.end
