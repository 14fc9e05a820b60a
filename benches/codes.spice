* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz (2.05 and 3.99 MHz)
.param fc_2mhz=14 fc_4mhz=37
* Q codes nearest Q 1 and Q 2 at the 2 MHz code (1.05 and 1.96)
.param q_setting1=7 q_setting2=3
