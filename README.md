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

RESULTS_TABLE

## Use

```
make typ      # the typ bench at typical: prints fc_mhz, q and peak_gain_db
make check    # pytest, then signoff run signoff/zarqbp.toml whole, then prints signoff/pending
```

`bash .ci/run` does the whole set-up on a fresh machine (apt packages, a Python virtual environment
from `requirements.txt`) and then runs `make check`. `make mc` runs 300 mismatch seeds of the
`offset` and `gateoffset` benches at typical, and is not part of CI.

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
