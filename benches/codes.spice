* code constants, chosen at typical
* fc codes nearest 2 MHz and 4 MHz
.param fc_2mhz=11 fc_4mhz=30
* Q codes of Q settings 1 and 2
.param q_setting1=7 q_setting2=3
