# zarqbp

zarqbp is a programmable, fully differential Gm-C bandpass biquad on SKY130 (sky130A) for the receive
channel of a wearable ultrasound patch. A 6-bit code tunes its centre frequency from 1 to 4 MHz and a
4-bit code sets its Q, on less than 0.7 mW from 1.8 V. Its four OTAs widen their linear range with
capacitively coupled, pseudo-floating-gate `pfet_01v8_lvt` input pairs: each gate sits on a
`cap_mim_m3_1` divider, so the pair sees only a = C1/C_T (about 0.35) of the input, and a pair of
diode-connected lvt pseudo-resistors returns each gate to the DC of the net that drives it.

```
                       +---------------------- xg1 (crossed) <--------------+
                       v                                                    |
  inp/inn -- 25R --> [xgin] --> bp (bpp/bpn, 2 pF load) --> [xg2] --> lp (C_B) 
                       ^          |
                       +-- xgq <--+   (damping, crossed)

  iref --> bias --> dac_fc (fc0..fc5) --> vbt --> tails of xgin, xg2, xg1
                                        +--> dac_q (q0..q3) --> vbq --> tail of xgq
```

H(s) = s G_in C_B / (s^2 C_A C_B + s G_q C_B + G_1 G_2), with f_c = sqrt(G_1 G_2 / (C_A C_B)) / 2 pi and
Q = (G / G_q) sqrt(C_A / C_B). `xgin`, `xg1` and `xg2` share the tail current I_T = I_u (5 + FC) from
`dac_fc`, and `xgq` takes I_T (1 + Q code) k / 8 from `dac_q`, so Q does not follow the fc code.

## Results

Every figure below comes from `make check` (`signoff run signoff/zarqbp.toml`), which simulates the
schematic with estimated wire loads at the four corners of the limits: tt (1.8 V, 27 C), ss_hot (1.7 V,
85 C), ss_cold (1.7 V, 0 C) and ff_cold (1.9 V, 0 C). No layout is drawn yet, so no figure comes from
an extracted netlist, and the rows that the specification asks on the extracted OTA are met on the
schematic only.

| row | limit | typical (tt) | worst | at |
|---|---|---|---|---|
| f_c at FC 0, Q setting 2 | at most 1.0 MHz | 0.645 MHz | 0.705 MHz | ff_cold |
| f_c at FC 63, Q setting 2 | at least 4.0 MHz | 5.84 MHz | 5.05 MHz | ss_hot |
| f_c at the 2 MHz code (FC 14), Q setting 2 | 1.9 to 2.1 MHz at tt | 2.038 MHz | | |
| Q at Q setting 2 (Q code 3), 2 MHz code | 1.7 to 2.3 | 1.902 | 1.820 | ss_hot |
| peak gain at the 2 MHz code, Q setting 2 | | 5.72 dB | | |
| differential DC at the OTA outputs, 30 seeds | at most 200 mV | 12.1 mV | 14.4 mV | ss_cold, seed 27 |
| HD3, 100 mVpp at 2 MHz, Q setting 1 (Q code 7) | at most -36 dBc (stretch -40) | -67.1 dBc | -59.4 dBc | ff_cold |
| input-referred noise, 1 to 4 MHz, Q setting 2 | at most 800 uVrms (stretch 500) | 288 uVrms | 309 uVrms | ss_hot |
| CMFB phase margin, worst loop | at least 55 deg | 74.0 deg | 73.8 deg | ff_cold |
| power at the 4 MHz code (FC 37), Q setting 2 | at most 0.7 mW at tt | 0.503 mW | | |
| coupler corner at 85 C | at most 20 kHz | 0.54 kHz | 7.17 kHz | ff at 85 C |
| tone gain at 2 MHz, Q setting 2 (function) | 0 to 12 dB | 5.88 dB | 5.09 dB | ss_hot |
| start-up after a 10 us ramp | at most 50 us | 0 us | 2.5 us | ff_cold |
| tail V_SD minus V_dsat, FC 63, Q code 15 (project row) | at least 50 mV | 353 mV | 139 mV | ss_cold |
| gate DC minus driving net (project row) | at most 10 mV | 0.21 mV | 4.7 mV | ss_cold |
| gate-referred offset sigma of one OTA, 30 seeds | reported | 3.28 mV | | |
| model f_c against transistors | at most 3% | not built | | |

`make mc` (300 seeds of `offset` and `gateoffset` at tt) gave a sigma of the signed differential DC of
5.31 mV at `lp` and 3.36 mV at `bp` at FC 0 (4.84 and 3.02 mV at FC 63), against the 44 mV that the
200 mV limit allows at 4.5 sigma, with the worst of 300 seeds at 18.8 mV. The gate-referred offset
sigma over the same 300 seeds is 3.32 mV.

## Use

```
make typ      # the typ bench at typical: prints fc_mhz, q and peak_gain_db
make check    # pytest, then signoff run signoff/zarqbp.toml whole, then prints signoff/pending
```

Each target first builds a Python environment in `build/venv` from `requirements.txt` (NumPy and
pytest), so these two commands are the whole set-up on a fresh machine that has the tools below.
`.ci/run` installs the few Debian packages it uses and calls `make check`. Two targets are not part
of CI. `make mc` runs 300 mismatch seeds of `offset`, `gateoffset` and `typ` at typical and of
`coupler` at typical and 85 C, and writes their spread to `doc/mismatch.md`. `make crossings` runs every
bench once at the crossings of the specification's ranges, the corners of `crossings/zarqbp.toml`
(slow and cold, fast and hot at either supply, each with MIM low and high), and writes
`doc/crossings.md`. For a shorter run, `make crossings` takes `BENCHES` and `CROSSINGS` and `make mc`
takes `SAMPLES` on the command line. Both write their table even when signoff sim fails, with the
misses marked.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), together
with ngspice and the sky130A PDK under `$PDK_ROOT`. `signoff run` simulates every bench at the four
corners of the locked limits, with 30 mismatch seeds where a row asks for them, and holds each figure
to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet.

## Ports

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | 0.8 V common mode, driven from 25 ohm per leg (50 ohm differential) |
| `bpp`, `bpn` | output | bandpass output |
| `vcm` | input | 0.8 V CMFB reference |
| `iref` | input | 10 uA reference current into the IP |
| `fc0` to `fc5` | digital input | centre frequency code, 0 or `vdd` |
| `q0` to `q3` | digital input | Q code, 0 or `vdd` |
| `vdd`, `vss` | supply | 1.7 to 1.9 V |

The 2 pF to `vss` on each of `bpp` and `bpn` is part of the filter. It is most of the `bp`
capacitance C_A (about 2.6 pF a side), and the MIM capacitor C_B on `lp` is sized to match it, so a
section that drives a lighter load (the next section's couplers, about 0.16 pF) must get the missing
capacitance beside it or its f_c, Q and CMFB phase margin move.

## Files

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file: `ota`, `bias`, `dac_fc`, `dac_q`, and the section `zarqbp` |
| `benches/` | ngspice decks, their shared source and pins (`section.spice`, `pins.spice`) and the code constants (`codes.spice`) |
| `measure/` | Python measurement code that reads the raw files (`post.py` turns each bench's files into figures) |
| `signoff/` | the configuration, the locked limits copied from the specification, and `pending` |
| `tests/` | pytest for `measure/`, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
