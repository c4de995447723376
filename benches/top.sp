top: whole limiter, calibration then receive, quiet input during calibration
.param cal_vpp=0
.include benches/limiter_run.inc
.end
