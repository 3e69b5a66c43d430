RC low-pass whose output noise integrates to kT/C
Vin in 0 DC 0 AC 1
Rseries in out 1k
Cload out 0 1p
.control
noise v(out) vin dec 20 1e3 1e13
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata rc_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
