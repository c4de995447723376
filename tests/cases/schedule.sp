schedule case
.param t_en=20u t_stop = 400u
.param vdd_case=1.8 t_ramp_len=0.1m
.param vcm_case={0.9 + 0} t_big=700u
.end
