zarqbp4 input-referred noise from 1 to 4 MHz at the design codes
.include ../ip/zarqbp4.spice
.include cascade.spice
.param fca_code={bp4_fc_upper} qa_code={q_setting2} fcb_code={bp4_fc_lower} qb_code={q_setting2}
* the whole differential test signal on one leg, so that one source refers the noise
.param ac_p=1 ac_n=0
vsupply vdd 0 {vdd}

.control
set num_threads=1
op
write op.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
* .noise finds no data when a save list is given, so this deck keeps every node
noise v(bpp,bpn) vinp dec 50 900k 5meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
