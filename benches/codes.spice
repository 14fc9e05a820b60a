* code constants, chosen at typical with the typ bench
* fc codes nearest 2 MHz and 4 MHz with the extracted OTA (2.00 and 3.98 MHz)
.param fc_2mhz=15 fc_4mhz=41
* Q codes nearest Q 1 and Q 2 at the 2 MHz code (1.09 and 1.99 on the schematic)
.param q_setting1=15 q_setting2=7
