schedule case
.param t_en=20u t_stop = 400u
.param vdd_case=1.8 t_ramp_len=0.1m
.end
