* ss
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.param  vdd = 1.2
