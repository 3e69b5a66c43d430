RC load writing binary and ASCII raw files
Vdd vdd 0 0.7
Rload vdd 0 700
Vstep in 0 PULSE(0 0.7 100p 1f 1f 1n 2n)
Rseries in out 1k
Cload out 0 100f
.tran 1p 600p 0 1p
.control
run
let i_vdd = -i(vdd)
write rc_binary.raw v(in) v(out) i(vdd) i_vdd
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(vdd) i_vdd
.endc
.end
