prelock model bench, pulse responses through the channel and the front end into the sampler loads
.include @HEADER@
.include @NETLIST@
.include @ROOT@/channel/channel.sp
.include @SOURCES@

* The step follows the local truncation error up to 10 ps, at a quarter of the time points of a
* 1 ps step. With Gear integration the victim's response at typical stays within 0.4 mV of the
* trapezoidal rule at a 1 ps step (0.2% of its main cursor).
* rshunt ties down the internal nodes of the held samplers' varactors, whose operating point is
* singular at the fast corner without it. At 1 Tohm it draws nothing that the responses show.
* KLU solves the deck, as it does the lane. With SPARSE the run stopped on a time step too small at
* ff with passives at 1.2 before any source had moved, and the place and time of the stop changed
* with settings that leave the circuit alone.
.options trtol=0.1 rshunt=1e12 method=gear klu

* SUPPLIES
Vfe vdd_fe 0 {vdd}
Vsamp vdd_samp 0 {vdd}

* CHANNEL AND FRONT END
xch near_vp near_vn far_vp far_vn near_ap near_an far_ap far_an near_bp near_bn far_bp far_bn 0 channel
xfe far_vp far_vn inp inn vdd_fe 0 rx_frontend

* SAMPLER LOADS
* The eight samplers are held in precharge. Clocked, they add their kickback at every phase, which
* the model budgets on its own row, and the run costs several times more. Against clocked samplers
* the victim's response moves by under 0.4 mV.
Vhold hold 0 0
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
xs0 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d0 dn0 vdd_samp 0 sampler
xs1 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d1 dn1 vdd_samp 0 sampler
xs2 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d2 dn2 vdd_samp 0 sampler
xs3 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d3 dn3 vdd_samp 0 sampler
xs4 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d4 dn4 vdd_samp 0 sampler
xs5 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d5 dn5 vdd_samp 0 sampler
xs6 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d6 dn6 vdd_samp 0 sampler
xs7 inp inn hold trim_high trim_low trim_low trim_low trim_low trim_low trim_low d7 dn7 vdd_samp 0 sampler

.control
save v(inp) v(inn)
tran 1p @TSTOP@ 0 10p
let vin = v(inp) - v(inn)
settype notype vin
write @RAW@ vin
let tend = time[length(time)-1]
echo "run_tend = $&tend"
rusage time
.endc
.end
