|
| Round values for the reader's tests: 1 Mohm clamps to each rail, a 100 ohm
| series termination and 150 fF a pin at typical, with other values at min and
| max.
|
[IBIS Ver]      5.1
[File Name]     ibis_known.ibs
[File Rev]      1.0
[Component]     known_rx
[Manufacturer]  prelock
[Package]
R_pkg       0    NA   NA
L_pkg       0    NA   NA
C_pkg       0    NA   NA
[Pin]  signal_name  model_name
1      padp         known_input
2      padn         known_input
3      vdd          POWER
4      vss          GND
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        15mV   0ns         NA          NA
[Series Pin Mapping]  pin_2  model_name
1                     2      known_termination
|
[Model]  known_input
Model_type  Input
Vinl = 0.44
Vinh = 0.46
C_comp  150f  180f  120f
[Temperature Range]  25  100  0
[Voltage Range]  0.7  0.665  0.735
[GND Clamp]
| voltage  I(typ)    I(min)    I(max)
 -0.7      -0.7e-6   -0.7e-6   -0.7e-6
  0.0       0.0       0.0       0.0
  0.7       0.7e-6    0.7e-6    0.7e-6
  1.4       1.4e-6    1.4e-6    1.4e-6
[POWER Clamp]
| voltage  I(typ)    I(min)    I(max)
 -0.7      -0.7e-6   -0.7e-6   -0.7e-6
  0.0       0.0       0.0       0.0
  0.7       0.7e-6    0.7e-6    0.7e-6
  1.4       1.4e-6    1.4e-6    1.4e-6
|
[Model]  known_termination
Model_type  Series
[Voltage Range]  0.7  0.665  0.735
[R Series]  100  120  80
|
[End]
