prelock IBIS bench, pad-to-pad sweep of the termination about the link's common mode
.include @HEADER@
.include @NETLIST@

* SUPPLIES
Vfe vdd_fe 0 {vdd}
Vgnd vss_fe 0 0

* PADS
Vcm cm 0 @VCM@
Vdiff diff 0 0
Ep drive_p cm diff 0 0.5
En drive_n cm diff 0 -0.5
Vpadp drive_p padp 0
Vpadn drive_n padn 0
xfe padp padn inp inn vdd_fe vss_fe rx_frontend

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 9
dc Vdiff @DIFF_START@ @DIFF_STOP@ @DIFF_STEP@
let i_padp = i(Vpadp)
let i_padn = i(Vpadn)
wrdata @OUT@/series.txt i_padp i_padn
rusage time
.endc
.end
