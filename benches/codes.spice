* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz (2.04 and 3.96 MHz)
.param fc_2mhz=14 fc_4mhz=37
* Q codes nearest Q 1 and Q 2 at the 2 MHz code (0.96 and 2.01)
.param q_setting1=8 q_setting2=3
