RC step for the measurement tests
* ==============================================================================
* rc_step.sp : 1 kOhm, 1 pF step response for the measurement tests
* ==============================================================================

V1 in 0 PWL(0 0 1p 0.7)
R1 in out 1k
C1 out 0 1p

.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 20p 6n 0 20p
wrdata rc_step.dat v(out) i(v1)
quit
.endc
.end
