cd: timing probe
.include benches/core_fixture.inc
Vdiff diff 0 dc 0
.include benches/trim_search.inc
.control
rusage time
alter vcal dc = $high
alter vcdfast dc = $high
alter vtrim2 dc = $high
op
rusage time
print v(xdut.xcd.copy) v(xdut.xcd.outa) v(cd) i(vsupply)
alter vstrobe pulse = [ 0 $high 0 1n 1n 2.5u 20u ]
tran 20n 10u 0 20n
rusage time
print v(xdut.xcd.copy)[length(time)-1] v(cd)[length(time)-1]
let n = length(time)
print n
.endc
.end
