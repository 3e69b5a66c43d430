* header for the ideal front end, as signoff writes one for a corner
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_scale=1
