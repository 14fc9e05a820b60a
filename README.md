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

The figures below come from `signoff run signoff/zarqbp.toml` on commit fe45873 (the design as it
stands), at the four corners of the limits, tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, MIM high), ss_cold
(1.7 V, 0 C, MIM high) and ff_cold (1.9 V, 0 C, MIM low), and at two corners of the project's own,
fs_hot (fs, 1.7 V, 85 C, MIM low) and sf_cold (sf, 1.7 V, 0 C). Every section bench runs the OTA
as extracted from its layout in all four places, with the n-well junctions of the drawn wells. The
bias, the two DACs, C_B and the section's wiring are not drawn and stay schematic, with estimated
wire loads on `bp` and `lp`, so signoff labels these rows "met on the schematic".

| row | limit | typical (tt) | worst | at |
|---|---|---|---|---|
| f_c at FC 0, Q setting 2 | at most 1.0 MHz | 0.580 MHz | 0.618 MHz | sf_cold |
| f_c at FC 63, Q setting 2 | at least 4.0 MHz | 5.25 MHz | 4.54 MHz | fs_hot |
| f_c at the 2 MHz code (FC 16), Q setting 2 | 1.9 to 2.1 MHz at tt | 1.996 MHz | | |
| Q at Q setting 2 (Q code 3), 2 MHz code | 1.7 to 2.3 | 1.972 | 1.894 and 2.128 | ss_hot and fs_hot |
| Q at Q setting 2, 30 seeds at tt (project row) | 1.7 to 2.3 | | 1.905 and 2.076 | seeds 28 and 11 |
| differential DC at the OTA outputs, 30 seeds | at most 200 mV | 3.02 mV (seed 1) | 9.46 mV | ff_cold, seed 13 |
| HD3, 100 mVpp at 2 MHz, Q setting 1 (Q code 7) | at most -36 dBc (stretch -40) | -68.6 dBc | -61.8 dBc | sf_cold |
| input-referred noise, 1 to 4 MHz, Q setting 2 | at most 800 uVrms (stretch 500) | 275 uVrms | 338 uVrms | fs_hot |
| CMFB phase margin, worst loop | at least 55 deg | 71.7 deg | 67.9 deg | fs_hot |
| power at the 4 MHz code (FC 43), Q setting 2 | at most 0.7 mW at tt | 0.575 mW | | |
| coupler corner at 85 C | at most 20 kHz | 0.21 kHz | 6.36 kHz | fs_hot |
| coupler corner at 85 C, 30 seeds at fs_hot (project row) | at most 20 kHz | | 7.43 kHz | seed 21 |
| tone gain at 2 MHz, Q setting 2 (function) | 0 to 12 dB | 5.89 dB | 5.16 dB | fs_hot |
| start-up after a 10 us ramp | at most 50 us | 0 us | 0 us | every corner |
| tail V_SD minus V_dsat, FC 63, Q code 15 (project row) | at least 50 mV | 347 mV | 82 mV | sf_cold |
| gate DC minus driving net (project row) | at most 10 mV | 0.029 mV | 0.12 mV | ff_cold |
| gate-referred offset sigma of one OTA, 30 seeds | reported | 3.31 mV | | |
| model f_c against transistors | at most 3% | not built | | |

The drawn OTA alone is judged by `signoff run signoff/ota.toml` on the same commit: DRC is clean in
KLayout and in Magic, and the coupler corner of the extracted cell at 85 C is 6.16 kHz at fs_hot
against at most 20 kHz (0.20 kHz at tt). Its LVS stays open, because Magic draws no device for the
n-well junctions that the schematic holds. `signoff/ota_lvs.toml` matches every drawn device against
the schematic less those junctions, and catches the planted layout fault.

`make crossings` ran every bench once at 13 crossings of the specification's ranges (ss and sf at
0 C and 1.7 V, ff and fs at 85 C at both supplies, ff at 0 C and 1.9 V, each with MIM low or high),
on commit a703e36 with the same design, and no figure missed its row. The closest were f_c at FC 63
of 4.43 MHz (fs, 85 C, 1.7 V, MIM high), Q of 1.862 (ff, 0 C, 1.9 V, MIM high) and 2.128 (fs_hot),
the tail margin of 82 mV (sf, 0 C, MIM high) and HD3 of -60.7 dBc (sf, 0 C, MIM low). The whole
table is in `doc/crossings.md`.

`make mc` ran 300 seeds at tt on the same commit (`doc/mismatch.md`). Q at setting 2 has a sigma of
0.042, so its 4.5-sigma span of 1.79 to 2.17 lies inside 1.7 to 2.3. The signed differential DC has
its largest sigma at `lp` at FC 0, 5.59 mV, which spans plus and minus 26 mV at 4.5 sigma against the
200 mV limit, and the worst of 300 seeds is 18.5 mV. The gate-referred offset sigma over the same
seeds is 3.19 mV, and the coupler corner at 85 C spans 0.13 to 0.36 kHz at tt.

## Layout

![The drawn OTA](doc/ota_layout.png)

`make layout` runs `layout/ota.tcl` in Magic, which draws the `ota` cell alone (77.6 x 144 um) and
writes `build/layout/ota.gds`. The coupler array sits at the top: 7 units of C1 and 7 of Cw a side,
each a 4 x 4 um `cap_mim_m3_1`, mirrored about the centre column and ringed by dummy units. Below it
are the pseudo-resistors, each side's pair in one n-well on its input, and the lvt input pair with
its ten fingers a side interdigitated about the centre and dummies at both ends, in its own n-well on
`cs`. The rows below hold the folded cascode, the top sources, the DDA common-mode feedback and the
local bias, each ratio drawn as repeated unit devices. Every port is labelled on metal 3 and every
inner net on metal 2, so that the extraction keeps the schematic's names for the benches' probes.
`make layout` also extracts the cell with Magic and adds each n-well's junction to `vss` with the
area and perimeter measured on the drawn well (`layout/ota_wells.py`), which gives the netlist that
every bench simulates. `make layout-png` draws the picture above with KLayout.

## Use

```
make typ      # the typ bench at typical: prints fc_mhz, q and peak_gain_db
make check    # pytest, make layout, then signoff run on every configuration in signoff/, then prints signoff/pending
```

Each target first builds a Python environment in `build/venv` from `requirements.txt` (NumPy and
pytest), and `make check` draws and extracts the OTA with `make layout`, so these two commands are the
whole set-up on a fresh machine that has the tools below. `make typ`, `make crossings` and `make mc` build the
layout first where it is missing, since the section runs the extracted OTA. `.ci/run` installs the few Debian
packages it uses and calls `make check`. Two targets are not part
of CI. `make mc` runs 300 mismatch seeds of `offset`, `gateoffset` and `typ` at typical and of
`coupler` at typical and 85 C, and writes their spread to `doc/mismatch.md`. `make crossings` runs every
bench once at the crossings of the specification's ranges, the corners of `crossings/zarqbp.toml`
(slow and cold, fast and hot at either supply, each with MIM low and high), and writes
`doc/crossings.md`. For a shorter run, `make crossings` takes `BENCHES` and `CROSSINGS` and `make mc`
takes `SAMPLES` on the command line. Both write their table even when signoff sim fails, with the
misses marked.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), together
with ngspice, Magic, netgen, KLayout (its Python module in `$PYTHON_EXE`) and the sky130A PDK under
`$PDK_ROOT`. `signoff run` simulates every bench at the corners of each configuration, with 30 mismatch
seeds where a row asks for them, and holds each figure to its limit. For the drawn OTA it also runs
DRC in KLayout and Magic, LVS with netgen and a capacitance extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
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
| `layout/` | the Magic Tcl that draws the OTA, the script that adds its well junctions to the extraction, and the one that draws its picture |
| `benches/` | ngspice decks, their shared source and pins (`section.spice`, `pins.spice`) and the code constants (`codes.spice`) |
| `measure/` | Python measurement code that reads the raw files (`post.py` turns each bench's files into figures) |
| `signoff/` | the configurations (`zarqbp.toml` for the section, `ota.toml` and `ota_lvs.toml` for the drawn OTA), the locked limits copied from the specification, and `pending` |
| `crossings/` | the configuration of the crossings, outside CI |
| `tests/` | pytest for `measure/`, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes, the crossings and mismatch tables with their generators, and the layout picture |
