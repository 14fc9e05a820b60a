* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz with the extracted OTA (2.00 and 3.99 MHz), and the top code
.param fc_2mhz=44 fc_4mhz=93 fc_top=127
* Q codes nearest Q 1 and Q 2 at the 2 MHz code, and the top code, the largest damping tail on
* all six units
.param q_setting1=22 q_setting2=6 q_top=31
* cascade codes, upper section first, both at Q setting 2, chosen with the cascade's .ac at tt over
* eight pairs near 1.302 and 0.768 times 2 MHz: centre 1.999 MHz, 0.06 dB from the Butterworth
.param bp4_fc_upper=64 bp4_fc_lower=28
* pairs at the ends of the range whose section f_c at tt keep the design's ratio (2.560 over
* 1.543 MHz, 1.659): 1.121 over 0.667 MHz and 5.473 over 3.320 MHz (typ bench)
.param bp4_low_upper=14 bp4_low_lower=0 bp4_high_upper=127 bp4_high_lower=79
