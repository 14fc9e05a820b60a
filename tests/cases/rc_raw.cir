* rc_raw.cir: rc low-pass that generates rc_binary.raw and rc_ascii.raw for the raw-file tests
* Regenerate from this folder with: ngspice -b rc_raw.cir
vin in 0 dc 1 ac 1 pulse(0 1 0 10n 10n 1 2)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1

* binary, three plots in one file
op
write rc_binary.raw v(in) v(out) i(vin)
set appendwrite
ac dec 5 1k 10meg
write rc_binary.raw v(out)
tran 0.5u 5u
linearize v(out)
write rc_binary.raw v(out)
unset appendwrite

* the same plots in ASCII
set filetype=ascii
setplot op1
write rc_ascii.raw v(in) v(out) i(vin)
set appendwrite
setplot ac1
write rc_ascii.raw v(out)
setplot tran2
write rc_ascii.raw v(out)
.endc
.end
