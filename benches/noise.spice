zarqbp input-referred noise at the 2 MHz code and Q setting 2
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
* the whole differential test signal on one leg, so that one source refers the noise
.param ac_p=1 ac_n=0
vsupply vdd 0 {vdd}

.control
set num_threads=1
op
write op.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
* .noise finds no data when a save list is given, so this deck keeps every node
noise v(bpp,bpn) vinp dec 50 100k 20meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
