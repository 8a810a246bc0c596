* ss
.lib cornerMOSlv.lib mos_ss
.option seed=1 
.temp 125
.param vdd=1.08
