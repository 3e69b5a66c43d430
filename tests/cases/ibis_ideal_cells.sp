* Ideal front end and sampler load with known values for the ibis bench's known-answer test.
.model clamp_diode d(is=1e-15 n=1 tnom=25)

.subckt rx_frontend padp padn inp inn vdd vss
Dgnd_p vss padp clamp_diode
Dpower_p padp vdd clamp_diode
Dgnd_n vss padn clamp_diode
Dpower_n padn vdd clamp_diode
Cpad_p padp vss 150f
Cpad_n padn vss 150f
Rterm_p padp ct 50
Rterm_n padn ct 50
Cct ct vss 1p
Riso_p padp inp 25
Riso_n padn inn 25
.ends rx_frontend

.subckt sampler inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
Cin_p inp vss 1f
Cin_n inn vss 1f
.ends sampler
