* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz with the extracted OTA (2.00 and 3.99 MHz), and the top code
.param fc_2mhz=44 fc_4mhz=93 fc_top=127
* Q codes nearest Q 1 and Q 2 at the 2 MHz code, and the top code, the largest damping tail on
* all six units
.param q_setting1=22 q_setting2=6 q_top=31
* cascade codes at tt, upper section first, both at Q setting 2
.param bp4_fc_upper=63 bp4_fc_lower=25
* code pairs in the design's f_c ratio at the ends of the range, at tt
.param bp4_low_upper=16 bp4_low_lower=0 bp4_high_upper=127 bp4_high_lower=77
