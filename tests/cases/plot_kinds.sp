ASCII and binary plots in one file, for the raw-file reader tests (ngspice -b plot_kinds.sp, run in tests/cases)
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 0.5n 2n 0 0.5n
set appendwrite

* the second plot lists its columns in the other order, so a merged read gives swapped vectors
set filetype=ascii
write ascii_then_binary.raw v(in) v(out)
set filetype=binary
write ascii_then_binary.raw v(out) v(in)

write binary_then_ascii.raw v(in) v(out)
set filetype=ascii
write binary_then_ascii.raw v(out) v(in)
.endc
.end
