* RC step for the raw reader
V1 in 0 pulse(0 1 10n 1p 1p 1u 2u)
R1 in out 1k
C1 out 0 10p
.tran 0.1n 100n
.control
set num_threads=1
save v(out) i(v1)
run
write rc_step.raw
set filetype=ascii
write rc_step_ascii.raw
.endc
.end
