prelock pi code latch, weight step 01111 to 10000 with clk_word rising across the end of a window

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

* CODE BUS
* Code 15 until 1 ns, then code 16, both in the first quadrant (sel = 00).
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vwt4 wt4 0 pwl(0 0 1000p 0 1020p {vdd})
Vwt3 wt3 0 pwl(0 {vdd} 1000p {vdd} 1020p 0)
Vwt2 wt2 0 pwl(0 {vdd} 1000p {vdd} 1020p 0)
Vwt1 wt1 0 pwl(0 {vdd} 1000p {vdd} 1020p 0)
Vwt0 wt0 0 pwl(0 {vdd} 1000p {vdd} 1020p 0)

* WORD CLOCKS
* The first high phase loads code 15. The second rising edge is stepped in 1 to 1.5 ps steps from 51 to
* 46 ps before the window that closes near 1921 ps at typical. An enable made of clk_word and the window
* alone is then a few ps long and loads only some bits.
Vw0 dw0 0 pwl(0 0 141.5p 0 156.5p {vdd} 641.5p {vdd} 656.5p 0 1862.5p 0 1877.5p {vdd})
Vw1 dw1 0 pwl(0 0 143p 0 158p {vdd} 643p {vdd} 658p 0 1864p 0 1879p {vdd})
Vw2 dw2 0 pwl(0 0 144p 0 159p {vdd} 644p {vdd} 659p 0 1865p 0 1880p {vdd})
Vw3 dw3 0 pwl(0 0 145p 0 160p {vdd} 645p {vdd} 660p 0 1866p 0 1881p {vdd})
Vw4 dw4 0 pwl(0 0 146.5p 0 161.5p {vdd} 646.5p {vdd} 661.5p 0 1867.5p 0 1882.5p {vdd})
Rw0 dw0 w0 {500*res_scale}
Rw1 dw1 w1 {500*res_scale}
Rw2 dw2 w2 {500*res_scale}
Rw3 dw3 w3 {500*res_scale}
Rw4 dw4 w4 {500*res_scale}

* INTERPOLATORS
Xpi0 c0 c90 c180 c270 w0 sel1 sel0 wt4 wt3 wt2 wt1 wt0 o0 ob0 vdd 0 pi
Xpi1 c0 c90 c180 c270 w1 sel1 sel0 wt4 wt3 wt2 wt1 wt0 o1 ob1 vdd 0 pi
Xpi2 c0 c90 c180 c270 w2 sel1 sel0 wt4 wt3 wt2 wt1 wt0 o2 ob2 vdd 0 pi
Xpi3 c0 c90 c180 c270 w3 sel1 sel0 wt4 wt3 wt2 wt1 wt0 o3 ob3 vdd 0 pi
Xpi4 c0 c90 c180 c270 w4 sel1 sel0 wt4 wt3 wt2 wt1 wt0 o4 ob4 vdd 0 pi

* PHASE BUFFERS AND SAMPLER LOADS
Xb0 o0 p0 vdd 0 phase_buf
Xb1 o1 p1 vdd 0 phase_buf
Xb2 o2 p2 vdd 0 phase_buf
Xb3 o3 p3 vdd 0 phase_buf
Xb4 o4 p4 vdd 0 phase_buf
Xbb0 ob0 pb0 vdd 0 phase_buf
Xbb1 ob1 pb1 vdd 0 phase_buf
Xbb2 ob2 pb2 vdd 0 phase_buf
Xbb3 ob3 pb3 vdd 0 phase_buf
Xbb4 ob4 pb4 vdd 0 phase_buf
Cl0 p0 0 {4f*cap_scale}
Cl1 p1 0 {4f*cap_scale}
Cl2 p2 0 {4f*cap_scale}
Cl3 p3 0 {4f*cap_scale}
Cl4 p4 0 {4f*cap_scale}
Clb0 pb0 0 {4f*cap_scale}
Clb1 pb1 0 {4f*cap_scale}
Clb2 pb2 0 {4f*cap_scale}
Clb3 pb3 0 {4f*cap_scale}
Clb4 pb4 0 {4f*cap_scale}

.control
tran 1p 3600p 0 1p uic

* PHASE REFERENCE
* Phases are taken against the rising edge of the ck0 source. The old code is read from the edge
* after 1550 ps, the new one from the edge after 3000 ps, and the five edges after 1800 ps are checked.
* A cycle longer than a period is a swallowed edge and counts as misplaced. The run goes on to 3600 ps
* so that the five cycles still fit after one is swallowed.
let half = v(vdd)[length(v(vdd))-1]/2
let period = 250e-12
let tolerance = 2*period/128
let t0 = -1
meas tran t0 when v(s0)=$&half rise=1
let failed = 0
if t0 < 0
  let failed = 1
end
let misplaced = 0
let shortest = period

foreach node p0 pb0 p1 pb1 p2 pb2 p3 pb3 p4 pb4
  let told = -1
  let tnew = -1
  meas tran told when v($node)=$&half rise=1 td=1550p
  meas tran tnew when v($node)=$&half rise=1 td=3000p
  if told < 0
    let failed = 1
  end
  if tnew < 0
    let failed = 1
  end
  let old = told - t0 - period*floor((told - t0)/period)
  let new = tnew - t0 - period*floor((tnew - t0)/period)
  let edge = 1800e-12
  let n = 0
  while n < 5
    let tr = -1
    let tf = -1
    let tnext = -1
    meas tran tr when v($node)=$&half rise=1 td=$&edge
    meas tran tf when v($node)=$&half fall=1 td=$&tr
    meas tran tnext when v($node)=$&half rise=1 td=$&tf
    if tr < 0
      let failed = 1
    end
    if tf < tr
      let failed = 1
    end
    if tnext < tf
      let failed = 1
    end
    let phase = tr - t0 - period*floor((tr - t0)/period)
    let dold = abs(phase - old)
    if dold > period/2
      let dold = period - dold
    end
    let dnew = abs(phase - new)
    if dnew > period/2
      let dnew = period - dnew
    end
    if dold > tolerance
      if dnew > tolerance
        let misplaced = misplaced + 1
      end
    end
    if tnext - tr > period + tolerance
      let misplaced = misplaced + 1
    end
    if tf - tr < shortest
      let shortest = tf - tr
    end
    if tnext - tf < shortest
      let shortest = tnext - tf
    end
    let edge = tr + 1e-12
    let n = n + 1
  end
end

* FIGURES
if failed > 0
  echo "pi_latch: a measure failed, no figures"
  quit 1
end
let shortest_ps = shortest*1e12
echo "misplaced_edges = $&misplaced"
echo "shortest_pulse_ps = $&shortest_ps"
.endc
.end
