prelock model bench, sampler at trim code 64 under a 4 GHz bench clock
.include @HEADER@
.include @NETLIST@
.include @SOURCES@

* A fixed 2 ps step: against 1 ps the search ends within one of its own steps (0.25 mV, 0.25 ps).
* Gear integration, because the 100 ohm clock feed into the buffer's gate is a node of a few
* tens of fs that stalls the trapezoidal rule at the fast corner.
.options method=gear

* SUPPLY
* The sampler powers up from zero, because its latch has no DC operating point.
Vsup vdd 0 PWL(0 0 100p {vdd})

* CLOCK
* The bench clock reaches the pin through a phase buffer, as ph1 does in the slice.
Rclk clk_source clk_in 100
xbuf clk_in clk vdd 0 phase_buf

* INPUTS
Rinp inp_source inp 25
Rinn inn_source inn 25

* SAMPLER AND ITS LOAD
* outp drives the input pair of a retiming flop (one fin each), and outn only its wire.
xs inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 sampler
Nload_p load outp vdd vdd pmos_lvt nfin=1 asej=2.1e-16 adej=2.1e-16 psej=79n pdej=79n
Nload_n load outp 0 0 nmos_lvt nfin=1 asej=2.1e-16 adej=2.1e-16 psej=79n pdej=79n
Cw_load load 0 {0.15f*wire_scale*cap_scale}

.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(xs.latp) v(xs.latn) v(xs.xp) v(xs.xn) @n.xs.nin_p[ids] @n.xs.nin_n[ids]
tran 1p @TSTOP@ 0 2p uic
let vin = v(inp) - v(inn)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let latp = v(xs.latp)
let latn = v(xs.latn)
let xp = v(xs.xp)
let xn = v(xs.xn)
let ipair = @n.xs.nin_p[ids] + @n.xs.nin_n[ids]
settype notype vin clk outp outn latp latn xp xn ipair
write @RAW@ vin clk outp outn latp latn xp xn ipair
let tend = time[length(time)-1]
echo "run_tend = $&tend"
rusage time
.endc
.end
