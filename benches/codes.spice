* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz (2.04 and 3.96 MHz)
.param fc_2mhz=14 fc_4mhz=37
* Q codes nearest Q 1 and Q 2 at the 2 MHz code (1.01 and 1.90)
.param q_setting1=7 q_setting2=3
