# CLOCK GATING
# Flops that share an enable take their clock through one integrated clock gate in place of a hold
# multiplexer each, so a block that waits (calibration once it is done, the estimator outside
# acquisition, the registers between writes) gets no clock edges. Groups of fewer than four flops
# keep their multiplexers, which cost less than a gate.
synth -flatten -top $::env(DESIGN_NAME)
clockgate -pos ICGx1_ASAP7_75t_$::env(PRIMARY_VT_TAG) ENA:CLK:GCLK -tie_lo SE -min_net_size 4
