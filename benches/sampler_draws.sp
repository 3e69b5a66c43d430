prelock sampler bench, mismatch draws under a 4 GHz bench clock
.include @HEADER@
.include @NETLIST@
.include @DRAWS@
.include @CIRCUIT@
.include @SOURCES@

* Gear integration, because the 100 ohm clock feed into each buffer's gate is a node of a few
* tens of fs that stalls the trapezoidal rule at the fast corner.
.options method=gear

* SUPPLY
* The samplers power up from zero, because their latches have no DC operating point.
Vsup vdd 0 PWL(0 0 100p {vdd})

.control
save @SAVE@
tran 1p @TSTOP@ 0 @STEP@ uic
@LETS@
write @RAW@ @WRITE@
let tend = time[length(time)-1]
echo "run_tend = $&tend"
rusage time
.endc
.end
