Design failures
===============

Each note gives what failed while the first lane was built, the cause, and the fix now in the design.

Slice and lane bench
--------------------

- **No DC operating point for the whole slice.** ngspice's operating point failed with gmin and source stepping,
  and then with the transient operating point, and reported a singular matrix at the trim varactors' internal
  drain nodes. Alone, the sampler and the PI found an operating point, but with their latches balanced at mid-rail
  (outp and outn both at 0.38 V, out and outb both at 0.36 V), and the demultiplexer found none. The cause is
  dynamic TSPC nodes with no DC path and cross-coupled latches with no preferred state. Fix: the lane powers the
  slice up from zero in 100 ps and starts the transient with uic, as silicon starts. No node is forced.
- **Too few bits for a full PRBS7 period.** With 3 ns of settling, 22 ns gave 16 compared words, 128 bits against
  the 134 that seeding and one full period need. The clock path runs from about 0.7 ns, so settling was cut to
  1.5 ns, which leaves 17 words and one more for the energy window.

Sampler
-------

- **Trim capacitors behind switches were not monotonic.** A one-step capacitor is tens of aF, well under the
  0.15 fF wire load of its own switch node, and a fixed half-scale capacitor on the other node limited the positive
  range to 70 to 90 mV. Fix: NMOS varactors with the gate on the integrating node and the channel on the trim line.
  The six low bits load xn, and trim6 loads a 64-fin varactor on xp through an inverter.
- **Hysteresis of 6 mV each way.** The latch nodes drove the top NMOS of each SR NAND, so their load depended on
  the held state. Fix: they drive the bottom NMOS.
- **Decisions alternated over a band of about 2.5 mV.** One-fin precharge devices on the integrating nodes did not
  fully restore the varactor load, so the sampler remembered its last decision. Fix: two fins.
- **Code 64 off by 15 to 35 mV.** The varactor charge moved the output of a small trim6 inverter. Fix: a 32-fin
  inverter.
- **Slow falling output** (82 ps at typical, 109 ps at the slow corner) with a one-fin NAND stack. Fix: a four-fin
  stack with a three-fin input PMOS.

Divider and demultiplexer
-------------------------

- **Bogus operating points with rvt devices.** A node held only by rvt off-leakage went to -3529 V or NaN. Fix:
  every device in both cells is lvt.
- **Charge sharing on a held 1.** A nine-transistor TSPC output dipped to 0.33 V while its stack node shared charge.
  Fix: three-fin evaluate and foot devices, which keep the dip near 0.5 V.
- **clk_2gb 27 ps ahead of clk_2g.** That left 28 ps of setup for samplers 0 to 3. Fix: three driver stages on
  clk_2gb against two on clk_2g.

Channel
-------

- **Implausible first cross-section.** A 5 um strip with its current on one face had so much internal inductance
  that the pair was 110 ohm at 4 GHz, and a 2.7 um gap would have been needed. Fix: 8 um copper, with height,
  neighbour pitch, mutual permittivity and length solved together for the four targets.
- **Skin fit off by 21% at 0.3 GHz** after the thickness change. Fix: the branch corners moved to 0.4, 2.5, 12 and
  70 GHz, which fit within 3% from 50 MHz to 20 GHz.
