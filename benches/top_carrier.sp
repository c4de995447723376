top_carrier: whole limiter, 10 mVpp carrier on the pins during calibration
.param cal_vpp=10m
.include benches/limiter_run.inc
.end
