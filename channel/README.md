# Channel

The bench channel is a differential substrate trace in a system-in-package with one neighbour pair on each side. Pair a runs in the same direction as the victim and gives far-end crosstalk at the receiver. Pair b runs the other way, so its transmitter sits at the victim's receiver and gives near-end crosstalk. The channel is a bench model. It does not follow res_scale or cap_scale, and it is the same at every corner.

`channel.sp` is written by `generate.py` and is never edited by hand. The lane includes it and instantiates `channel` with these ports:

| Port | Meaning |
|---|---|
| near_vp, near_vn | victim at the transmitter |
| far_vp, far_vn | victim at the receiver |
| near_ap, near_an | pair a at its transmitter |
| far_ap, far_an | pair a at its far end |
| near_bp, near_bn | pair b at its far end |
| far_bp, far_bn | pair b at its transmitter |
| ref | reference plane |

## Cross-section

Six copper strips, 12 um wide and 8 um thick, lie side by side over one reference plane in the order ap an vp vn bp bn. The strip centres are 15.3 um above the plane, the pitch inside a pair is 20 um and the pitch between an and vp (and between vn and bp) is 24.9 um. The trace is 15.07 mm long.

- The external inductance matrix comes from thin wires over their images, with an equivalent radius of a quarter of width plus thickness.
- The capacitance matrix is the vacuum matrix from that inductance, with an effective permittivity of 2.9 on the self terms and 1.39 on the mutual terms. The coupling field runs mostly through solder resist and air, and that difference between the two permittivities is what makes the far-end crosstalk.
- The internal impedance of each strip is that of a slab fed from the face toward the plane, because the current crowds onto that face. A DC resistor and four parallel R-L branches in series fit it within 3% from 50 MHz to 20 GHz (7% at 30 GHz).
- The ground capacitors and the capacitors inside each pair carry two series R-C branches, fitted to a loss tangent of 0.015. The loss tangent stays between 0.011 and 0.016 from 1 GHz to 40 GHz, and the capacitance is exact at 4 GHz. The capacitors between pairs, about 10% of the victim's differential capacitance, are left lossless to save elements.
- The plane is lossless.

The ladder has 24 pi sections of 0.63 mm, 3,225 elements in all (R, L, C and K only). Width, thickness and pair pitch were fixed first. Height, neighbour pitch, mutual permittivity and length were then solved together for the four targets at 4 GHz.

## Figures

From an ngspice AC sweep of `channel.sp` with 50 ohm at every port, mixed-mode with a 100 ohm differential reference:

| Figure | 4 GHz | 20 GHz | Target |
|---|---|---|---|
| SDD21 | -2.00 dB | -5.97 dB | -2.0 dB +-0.1 dB at 4 GHz |
| FEXT, victim far end from near_a | -34.95 dB | -22.54 dB | -35 dB +-2 dB at 4 GHz |
| NEXT, victim far end from far_b | -30.01 dB | -30.21 dB | -30 dB +-2 dB at 4 GHz |
| SDD11 | -24.4 dB | -28.7 dB | |

SDD11 stays below -19.9 dB up to 20 GHz, with its worst point at 1.7 GHz. The differential impedance is 100 ohm at 4 GHz. It rises to 117 ohm at 0.5 GHz because of the internal inductance and falls to 95 ohm at 20 GHz. The group delay is 87 ps.

Against a 96-section ladder of the same line, the 24-section ladder is off by 0.15 dB and 0.6 ps at 20 GHz and by 0.42 dB and 1.4 ps at 30 GHz. Its cut-off is near 90 GHz.

A 25 ns transient of the channel alone, with all three pairs driven and a 1 ps step, takes 42 s of CPU when every node is kept and 36 s when only the far-end nodes are saved. A lane deck should save only the nodes it reads, because the ladder has about 1,300 nodes and keeping them all costs about 18 MB per simulated ns.

## Checks

`tests/test_channel.py` runs ngspice on `channel.sp` and checks the three figures at 4 GHz, the match to 100 ohm, and that `channel.sp` is what the generator writes now. It also drives the victim with a one-UI pulse (125 ps, 20 ps 20-80% edges, 50 ohm on each side at both ends) and compares the transient with the pulse computed by FFT from the swept SDD21 of the same deck. The peak must agree within 1% and the RMS difference must stay within 0.5% of the peak. The two differ only by trapezoidal integration at 1 ps, by linearize and by the spectrum cut at 150 GHz, and the measured differences are 0.04% on the peak and 0.02% RMS.

To rebuild:

```
python channel/generate.py
python -m channel.plot
```

The plot goes to doc/plots/channel.png, and its ngspice runs go to build/channel.
