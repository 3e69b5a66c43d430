prelock IBIS bench, pad-to-pad input impedance of the front end with its sampler loads
.include @HEADER@
.include @NETLIST@

* rshunt ties down the internal nodes of the held samplers' varactors, as in the model bench's
* pulse deck. At 1 Tohm it adds nothing that the impedance shows.
.options rshunt=1e12

* SUPPLIES
Vfe vdd_fe 0 {vdd}
Vsamp vdd_samp 0 {vdd}
Vgnd vss_fe 0 0

* PADS
* Each pad is driven by half the differential source about the common mode, so the centre tap
* carries no signal current, as in the lane.
Vcm cm 0 @VCM@
Vpadp cm drive_p dc 0 ac 0.5 180
Vpadn cm drive_n dc 0 ac 0.5 0
Vsense_p drive_p padp 0
Vsense_n drive_n padn 0
xfe padp padn inp inn vdd_fe vss_fe rx_frontend

* SAMPLER LOADS
* The eight samplers are held in precharge with the trim at mid code, as in the model bench.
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
set wr_singlescale
set wr_vecnames
set wr_precision = 9
* BAND
ac dec @POINTS@ @FSTART@ @FSTOP@
let vdiff = v(padp) - v(padn)
let idiff = (i(Vsense_p) - i(Vsense_n)) / 2
let z = vdiff / idiff
let z_real = real(z)
let z_imag = imag(z)
wrdata @OUT@/impedance_band.txt z_real z_imag
* NYQUIST
ac lin 1 @FCHECK@ @FCHECK@
let vdiff = v(padp) - v(padn)
let idiff = (i(Vsense_p) - i(Vsense_n)) / 2
let z = vdiff / idiff
let z_real = real(z)
let z_imag = imag(z)
wrdata @OUT@/impedance_check.txt z_real z_imag
rusage time
.endc
.end
