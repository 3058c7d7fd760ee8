dc sweep, for the raw-file reader tests (ngspice -b -r tests/cases/dc_sweep.raw tests/cases/dc_sweep.sp)
v1 in 0 0
r1 in out 1k
r2 out 0 1k
.dc v1 0 1 0.25
.end
