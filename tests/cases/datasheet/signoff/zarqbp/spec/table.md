| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at FC 0 and Q setting 2, extracted OTA | at most 1 | 0.61767 | MHz | sf_cold | 0.51454 | 0.61767 | met |
| centre frequency at FC 63 and Q setting 2, extracted OTA | at least 4 | 4.5385 | MHz | fs_hot | 4.5385 | 5.6774 | met |
| Q at Q setting 2 and the fc code nearest 2 MHz at typical | at least 1.7, at most 2.3 | 2.1284 |  | fs_hot | 1.8943 | 2.1284 | met |
| largest differential DC at the OTA outputs, untrimmed, FC 0 and FC 63, Q setting 2 | at most 200 | 9.4604 | mV | ff_cold sample 13 | 1.1513 | 9.4604 | met |
| 100 mVpp differential at 2 MHz, the 2 MHz code, Q setting 1 | at most -36 | -61.772 | dBc | sf_cold | -77.431 | -61.772 | met |
| input-referred noise from 1 to 4 MHz, the 2 MHz code, Q setting 2, .noise on the extracted netlist | at most 800 | 337.76 | uVrms | fs_hot | 239.95 | 337.76 | met |
| worst CMFB loop, the loops that share a node broken together | at least 55 | 67.934 | deg | fs_hot | 67.934 | 75.007 | met |
| supply power at the fc code nearest 4 MHz and Q setting 2, reference current included | at most 0.7 | 0.57506 | mW | tt | 0.57506 | 0.57506 | met |
| high-pass corner of the input couplers at 85 C | at most 20 | 6.3592 | kHz | fs_hot temp=85 | 0.005922 | 6.3592 | met |
| gate-referred offset of one OTA, reported with no limit | no limit | 3.3098 | mV | tt, sigma of 30 samples | 3.3098 | 3.3098 | measured (stretch) |
| hd3_stretch | at most -40 | -61.772 | dBc | sf_cold | -77.431 | -61.772 | met (stretch) |
| noise_stretch | at most 500 | 337.76 | uVrms | fs_hot | 239.95 | 337.76 | met (stretch) |
| centre frequency of the whole section at the 2 MHz code, Q setting 2 | at least 1.9, at most 2.1 | 1.996 | MHz | tt | 1.996 | 1.996 | met |
| gain of a 2 MHz, 100 mVpp tone through the whole section in transient, the 2 MHz code, Q setting 2 | at least 0, at most 12 | 5.1566 | dB | fs_hot | 5.1566 | 5.9814 | met |
| time from the end of a 10 us supply ramp from zero until a 2 MHz, 100 mVpp tone at bp stays within 1 dB of its amplitude in a run started from the operating point, the 2 MHz code, Q setting 2 | at most 50 | 0 | us | tt | 0 | 0 | met |
| model against transistors, centre frequency at the 2 MHz code, Q setting 2 | at most 3 |  | % |  |  |  | not measured |
| smallest rise of the model's f_c between neighbouring fc codes, Q setting 2, a third of the smallest step of the design (at the top fc code), so that a code that leaves f_c where it was fails | at least 0.25 | 0.7993 | % | tt | 0.7993 | 0.7995 | met |
| largest step of the model's f_c between neighbouring fc codes whose f_c lies in 1 to 4 MHz, Q setting 2 | at most 4 | 3.488 | % | ff_cold | 3.027 | 3.488 | met |
| largest Q at the top Q code over the lowest, the 2 MHz and the top fc code, so that codes reach below Q 1 everywhere | at most 0.95 | 0.5 |  | tt | 0.5 | 0.5 | met |
| Q at Q setting 1 and the 2 MHz code | at least 0.85, at most 1.15 | 1.01 |  | tt | 1.01 | 1.01 | met |
| tail V_SD minus V_dsat, worst OTA, the top fc code and the top Q code | at least 50 | 81.849 | mV | sf_cold | 81.849 | 497.72 | met |
| largest floating-gate DC minus its driving net, every OTA input | at most 10 | 0.12237 | mV | ff_cold | 2.5449e-05 | 0.12237 | met |
| high-pass corner of the input couplers at 85 C over 30 mismatch seeds | at most 20 | 7.4305 | kHz | fs_hot temp=85 sample 21 | 4.701 | 7.4305 | met |
| Q at Q setting 2 and the 2 MHz code over 30 mismatch seeds | at least 1.7, at most 2.3 | 2.04 |  | fs_hot sample 2 | 1.97667 | 2.04 | met |
| Q at Q setting 2 and FC 0, where the coupler's lag is largest against f_c | at least 1.7, at most 2.3 | 1.9 |  | tt | 1.9 | 1.9 | met |
| Q at Q setting 2 and the top fc code, where the pairs are furthest into moderate inversion | at least 1.7, at most 2.3 | 2.05 |  | tt | 2.05 | 2.05 | met |
| 100 mVpp differential at 2 MHz, the 2 MHz code, Q setting 2, from the record of the tone bench | at most -55 | -60.5 | dBc | tt | -60.5 | -60.5 | met |
| largest error of the model's Q against the transistor section over FC 0, the 2 MHz code and the top code, each at Q settings 1 and 2 | at most 3 | 1.21 | % | tt | 1.21 | 1.21 | met |
| centre of the cascade, the geometric mean of its -3 dB edges, at the design codes | at least 1.9, at most 2.1 | 2.0117 | MHz | tt | 2.0117 | 2.0117 | met |
| largest difference in the passband from the fourth-order Butterworth of the same edges, both taken to 0 dB at the centre, with the codes chosen at tt | at most 1 | 0.021863 | dB | tt | 0.021863 | 0.021863 | met |
| gain at the centre over the gain at a quarter and at four times the centre, the smaller | at least 25 | 28.639 | dB | tt | 28.639 | 28.639 | met |
| passband gain of the cascade at its centre, differential output over differential input | at least 0, at most 12 | 6.4501 | dB | tt | 6.4501 | 6.4501 | met |
| largest swing of mid and of either section's lp at 2 MHz against the output's, so that no inner node clips before the output | at most 0 | -1.4498 | dB | tt | -1.4498 | -1.4498 | met |
| centre of the cascade at the code pair of the lowest band, bp4_low_upper and bp4_low_lower | at most 1 | 0.9957 | MHz | tt | 0.9957 | 0.9957 | met |
| centre of the cascade at the code pair of the highest band, bp4_high_upper and bp4_high_lower | at least 3 | 4.3159 | MHz | tt | 4.3159 | 4.3159 | met |
| 100 mVpp differential at 2 MHz, the worse third harmonic of the output and of mid | at most -40 | -50.069 | dBc | tt | -50.069 | -50.069 | met |
| input-referred noise of the cascade from 1 to 4 MHz, .noise on the extracted netlist | at most 800 | 402.74 | uVrms | tt | 402.74 | 402.74 | met |
| supply power of the cascade, reference current included | at most 1 | 0.6247 | mW | tt | 0.6247 | 0.6247 | met |
| phase margin of the first section's common-mode loop, read at mid, where the second section's input and the added load hang | at least 55 | 77.49 | deg | tt | 77.49 | 77.49 | met |
| time from the end of a 10 us supply ramp from zero until a 2 MHz, 100 mVpp tone at the output stays within 1 dB of its amplitude in a run started from the operating point; the run reports up to about 20 us | at most 50 | 0 | us | tt | 0 | 0 | met |
| centre of two model sections in cascade against the transistor cascade at the 2 MHz design codes | at most 3 | 0.13 | % | tt | 0.13 | 0.13 | met |
| -3 dB bandwidth of two model sections in cascade against the transistor cascade at the 2 MHz design codes | at most 3 | 0.28 | % | tt | 0.28 | 0.28 | met |
