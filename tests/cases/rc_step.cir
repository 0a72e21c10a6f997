RC step for the raw reader: 1 kOhm, 1 nF, 1 V step at 1 us
V1 in 0 pwl(0 0 1u 0 1.001u 1) ac 1
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 10n 6u
write rc_binary.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
ac dec 5 1k 1meg
set filetype=binary
write rc_ac.raw v(out)
.endc
.end
