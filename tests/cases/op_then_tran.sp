op then tran, for the raw-file reader tests (ngspice -b -r tests/cases/op_then_tran.raw tests/cases/op_then_tran.sp)
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.op
.tran 20p 2n
.end
