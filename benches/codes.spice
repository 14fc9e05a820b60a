* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz with the extracted OTA (1.97 and 3.98 MHz)
.param fc_2mhz=14 fc_4mhz=39
* Q codes nearest Q 1 and Q 2 at the 2 MHz code
.param q_setting1=15 q_setting2=6
