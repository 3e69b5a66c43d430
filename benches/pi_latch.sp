prelock pi code latch, clk_word rising across the opening and the closing edges of the blend windows

* SUPPLY AND CLOCKS
* The supply rises from zero and the run starts with uic, because the code latches have no DC operating
* point that ngspice finds at every corner (at ss, 0.665 V and 0 C it fails).
Vsup vdd 0 PWL(0 0 100p {vdd})
Vs0 s0 0 pulse(0 {vdd} 100p 33.33p 33.33p 91.67p 250p)
Vs90 s90 0 pulse(0 {vdd} 162.5p 33.33p 33.33p 91.67p 250p)
Vs180 s180 0 pulse(0 {vdd} 225p 33.33p 33.33p 91.67p 250p)
Vs270 s270 0 pulse(0 {vdd} 287.5p 33.33p 33.33p 91.67p 250p)
Rs0 s0 i0 {100*res_scale}
Rs90 s90 i90 {100*res_scale}
Rs180 s180 i180 {100*res_scale}
Rs270 s270 i270 {100*res_scale}
Xrx0 i0 c0 vdd 0 clk_rx
Xrx90 i90 c90 vdd 0 clk_rx
Xrx180 i180 c180 vdd 0 clk_rx
Xrx270 i270 c270 vdd 0 clk_rx

* SWEEP
* A cycle is two words and one step, so each of the two word trains of a PI lands one step later
* against the windows in each cycle. The control section sets these parameters.
.param words=8 open_cycle=1251.5p close_cycle=1253.5p cycle=1252.5p
.param even0=1.8n odd0=2.3n even1=1.8n odd1=2.3n even2=1.8n odd2=2.3n even3=1.8n odd3=2.3n

* CODE BUS
* PI k holds code 16 + 16k (up) or 15 + 16k (dn) as in the slice: 16/15 and 48/47 flip every weight bit,
* 32/31 flips sel0 and 64/63 sel1. Power-up loads the up codes. The bus moves to the dn codes before
* each even word and back before each odd word, in the low part of every clk_word.
Vup up 0 pulse({vdd} 0 5741.67p 20p 20p {cycle/2-20p} {cycle} {words+1})
Edn dn 0 vdd up 1

* WORD CLOCKS
* One a PI: the first high half loads the power-up code, then an even train (dn loads) and an odd
* train (up loads) each place a rise some time before one window edge of that PI. A word is 625 ps, high
* for 350 ps, so that the odd words meet the windows half a period later than the even ones, on the
* other window of each quadrant, and every word spans two whole windows of its PI:
*   PI 0  even: q0 closing (ck0 rise)    odd: q0 opening (ck90 rise)
*   PI 1  even: q1 closing (ck90 fall)   odd: q0 opening (ck90 rise)
*   PI 2  even: q1 opening (ck0 rise)    odd: q1 closing (ck90 rise)
*   PI 3  even: q2 opening (ck90 fall)   odd: q1 closing (ck90 rise)
* Across PIs 0 and 2 the weight bits load at both edges in both directions, and across PIs 1 and 3
* the quadrant selects do.
Vwa0 dw0 xa0 pwl(0 0 141.5p 0 156.5p {vdd} 641.5p {vdd} 656.5p 0)
Vwb0 xa0 xb0 pulse(0 {vdd} {even0} 15p 15p 335p {close_cycle} {words+1})
Vwc0 xb0 0 pulse(0 {vdd} {odd0} 15p 15p 335p {open_cycle} {words})
Vwa1 dw1 xa1 pwl(0 0 141.5p 0 156.5p {vdd} 641.5p {vdd} 656.5p 0)
Vwb1 xa1 xb1 pulse(0 {vdd} {even1} 15p 15p 335p {close_cycle} {words+1})
Vwc1 xb1 0 pulse(0 {vdd} {odd1} 15p 15p 335p {open_cycle} {words})
Vwa2 dw2 xa2 pwl(0 0 141.5p 0 156.5p {vdd} 641.5p {vdd} 656.5p 0)
Vwb2 xa2 xb2 pulse(0 {vdd} {even2} 15p 15p 335p {open_cycle} {words+1})
Vwc2 xb2 0 pulse(0 {vdd} {odd2} 15p 15p 335p {close_cycle} {words})
Vwa3 dw3 xa3 pwl(0 0 141.5p 0 156.5p {vdd} 641.5p {vdd} 656.5p 0)
Vwb3 xa3 xb3 pulse(0 {vdd} {even3} 15p 15p 335p {open_cycle} {words+1})
Vwc3 xb3 0 pulse(0 {vdd} {odd3} 15p 15p 335p {close_cycle} {words})
Rw0 dw0 w0 {500*res_scale}
Rw1 dw1 w1 {500*res_scale}
Rw2 dw2 w2 {500*res_scale}
Rw3 dw3 w3 {500*res_scale}

* INTERPOLATORS
*          ck             clk_word sel1 sel0 wt4 wt3 wt2 wt1 wt0
Xpi0 c0 c90 c180 c270 w0  0    0    up  dn  dn  dn  dn  o0 ob0 vdd 0 pi
Xpi1 c0 c90 c180 c270 w1  0    up   vdd vdd vdd vdd vdd o1 ob1 vdd 0 pi
Xpi2 c0 c90 c180 c270 w2  0    vdd  dn  up  up  up  up  o2 ob2 vdd 0 pi
Xpi3 c0 c90 c180 c270 w3  up   vdd  0   0   0   0   0   o3 ob3 vdd 0 pi

* PHASE BUFFERS AND SAMPLER LOADS
Xb0 o0 p0 vdd 0 phase_buf
Xb1 o1 p1 vdd 0 phase_buf
Xb2 o2 p2 vdd 0 phase_buf
Xb3 o3 p3 vdd 0 phase_buf
Xbb0 ob0 pb0 vdd 0 phase_buf
Xbb1 ob1 pb1 vdd 0 phase_buf
Xbb2 ob2 pb2 vdd 0 phase_buf
Xbb3 ob3 pb3 vdd 0 phase_buf
Cl0 p0 0 {4f*cap_scale}
Cl1 p1 0 {4f*cap_scale}
Cl2 p2 0 {4f*cap_scale}
Cl3 p3 0 {4f*cap_scale}
Clb0 pb0 0 {4f*cap_scale}
Clb1 pb1 0 {4f*cap_scale}
Clb2 pb2 0 {4f*cap_scale}
Clb3 pb3 0 {4f*cap_scale}

.control
* SWEEP SETTINGS
* The advance is the time from the clk_word source's 50% rise to the targeted window edge, one step less in
* each cycle. Both ranges scale with the window's own delay, 55 ps at tt from the ck0 source rise to the
* quadrant 1 opening, because the guard and the latches slow down with it. Ahead of an opening edge the
* advance must cross the point where the guard closes on a rising clk_word (about 30 ps at tt), so it runs
* from 0.7 to 0.48 times the delay (38.5 to 26.4 ps at tt). Ahead of a closing edge it runs from 1.0 to
* 0.16 times the delay (55 to 9 ps at tt), where an enable made of clk_word and the window alone would
* be a runt.
let words = 8

* CALIBRATION
* A short run on the power-up codes (quadrants 0, 1, 1 and 2) times each targeted window edge at this
* corner against the source edge that makes it: the ck90 rise at 429.17 ps, the ck90 fall at 554.17 ps
* or the ck0 rise at 616.67 ps.
tran 1p 750p 0 1p uic
let half = v(vdd)[length(v(vdd))-1]/2
let q0close = -1
let q1close = -1
let q1open = -1
let q2open = -1
let q0open_late = -1
let q1close_late = -1
meas tran q0close when v(xpi0.win)=$&half fall=1 td=616.67p
meas tran q1close when v(xpi2.win)=$&half fall=1 td=554.17p
meas tran q1open when v(xpi2.win)=$&half rise=1 td=616.67p
meas tran q2open when v(xpi3.win)=$&half rise=1 td=554.17p
meas tran q0open_late when v(xpi0.win)=$&half rise=1 td=429.17p
meas tran q1close_late when v(xpi2.win)=$&half fall=1 td=429.17p
let found = 1
if q0close < 616.67e-12
  let found = 0
end
if q1close < 554.17e-12
  let found = 0
end
if q1open < 616.67e-12
  let found = 0
end
if q2open < 554.17e-12
  let found = 0
end
if q0open_late < 429.17e-12
  let found = 0
end
if q1close_late < 429.17e-12
  let found = 0
end
if found = 0
  echo "pi_latch: a window edge was not found in the calibration run"
  quit 1
end

let delay = q1open - 616.67e-12
let advance_open = 0.7*delay
let open_step = 0.0275*delay
let open_cycle = 1250e-12 + open_step
let advance_close = delay
let close_step = 0.105*delay
let close_cycle = 1250e-12 + close_step
let cycle = (open_cycle + close_cycle)/2

* Even word 0 is timed from the ck90 fall at 5804.17 ps or the ck0 rise at 5866.67 ps, odd word 1 from
* the ck90 rise at 6429.17 ps, so that the output stage's duty correction has settled (about 5 ns at ss). The
* trains start half their 15 ps ramp before the 50% point.
let open = -advance_open - 7.5e-12
let close = -advance_close - 7.5e-12
let e0 = q0close - 616.67e-12 + 5866.67e-12 + close
let o0 = q0open_late - 429.17e-12 + 6429.17e-12 + open
let e1 = q1close - 554.17e-12 + 5804.17e-12 + close
let o1 = o0
let e2 = q1open - 616.67e-12 + 5866.67e-12 + open
let o2 = q1close_late - 429.17e-12 + 6429.17e-12 + close
let e3 = q2open - 554.17e-12 + 5804.17e-12 + open
let o3 = o2
alterparam even0 = $&e0
alterparam odd0 = $&o0
alterparam even1 = $&e1
alterparam odd1 = $&o1
alterparam even2 = $&e2
alterparam odd2 = $&o2
alterparam even3 = $&e3
alterparam odd3 = $&o3
alterparam words = $&words
alterparam open_cycle = $&open_cycle
alterparam close_cycle = $&close_cycle
alterparam cycle = $&cycle
reset

* SWEEP RUN
* The bus moves at the mean cycle of the two trains. The run ends 950 ps after the last word, which
* loads the dn codes, so that their phase can be read.
let latest = e0
if e1 > latest
  let latest = e1
end
if e2 > latest
  let latest = e2
end
if e3 > latest
  let latest = e3
end
let tstop = latest + words*close_cycle + 950e-12
save v(s0) v(up) v(w0) v(w1) v(w2) v(w3) v(p0) v(p1) v(p2) v(p3) v(pb0) v(pb1) v(pb2) v(pb3)
save v(xpi0.load) v(xpi1.load) v(xpi2.load) v(xpi3.load)
save v(xpi0.odd_sel) v(xpi0.even_sel) v(xpi0.b4) v(xpi0.b3) v(xpi0.b2) v(xpi0.b1) v(xpi0.b0)
save v(xpi1.odd_sel) v(xpi1.even_sel) v(xpi1.b4) v(xpi1.b3) v(xpi1.b2) v(xpi1.b1) v(xpi1.b0)
save v(xpi2.odd_sel) v(xpi2.even_sel) v(xpi2.b4) v(xpi2.b3) v(xpi2.b2) v(xpi2.b1) v(xpi2.b0)
save v(xpi3.odd_sel) v(xpi3.even_sel) v(xpi3.b4) v(xpi3.b3) v(xpi3.b2) v(xpi3.b1) v(xpi3.b0)
tran 1p $&tstop 0 1p uic
write pi_latch.raw

* WORD COUNT
* After power-up each PI's clk_word rises words + 1 times in its even train and words times in its odd
* train. The post checks the raw file against this count.
let word_rises = 2*words + 1
echo "word_rises = $&word_rises"

* RUN TIME
* rusage reports wall time in this ngspice build, so the user and system clock ticks of this ngspice
* process ($$) are read from /proc for the post.
echo pi_latch: ngspice user and system ticks `cut -d' ' -f14,15 /proc/$$/stat`
.endc
.end
