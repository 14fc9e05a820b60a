* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz with the extracted OTA (2.00 and 3.99 MHz), and the top code
.param fc_2mhz=44 fc_4mhz=93 fc_top=127
* Q codes nearest Q 1 and Q 2 at the 2 MHz code, and the top code, the largest damping tail on
* all six units
.param q_setting1=22 q_setting2=6 q_top=31
