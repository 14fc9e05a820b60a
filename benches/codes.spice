* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz with the extracted OTA (2.00 and 3.98 MHz)
.param fc_2mhz=16 fc_4mhz=43
* Q codes nearest Q 1 and Q 2 at the 2 MHz code (1.03 and 1.97)
.param q_setting1=7 q_setting2=3
