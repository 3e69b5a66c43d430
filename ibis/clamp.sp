prelock IBIS bench, clamp sweeps of the front end with both pads on one source
.include @HEADER@
.include @NETLIST@

* SUPPLIES
Vfe vdd_fe 0 {vdd}
Vgnd vss_fe 0 0

* PADS
* Both pads follow one source, so no current crosses the termination and each pad carries its own
* clamps alone. The rail currents are halved into one pin's share.
Vpin pin 0 0
Vpadp pin padp 0
Vpadn pin padn 0
xfe padp padn inp inn vdd_fe vss_fe rx_frontend

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 9
* GND CLAMP GRID
dc Vpin @GND_START@ @GND_STOP@ @STEP@
let i_padp = i(Vpadp)
let i_padn = i(Vpadn)
let i_gnd = i(Vgnd)
let i_power = i(Vfe)
wrdata @OUT@/clamp_gnd.txt i_padp i_padn i_gnd i_power
* POWER CLAMP GRID
dc Vpin @POWER_START@ @POWER_STOP@ @STEP@
let i_padp = i(Vpadp)
let i_padn = i(Vpadn)
let i_gnd = i(Vgnd)
let i_power = i(Vfe)
wrdata @OUT@/clamp_power.txt i_padp i_padn i_gnd i_power
rusage time
.endc
.end
