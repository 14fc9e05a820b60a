Design notes
============

Each note is a failure met while the first cut was designed, with its cause and its fix. The runs
named are scratch decks at one corner unless the note says otherwise.

Bias and DACs
-------------

``vbn`` left floating
   The first ``bias`` put the reference diode on ``iref`` and left the ``vbn`` port unconnected
   inside the subcircuit, so every DAC unit saw 0 V. The diode then sat on ``vbn``, with an
   always-on nMOS switch from ``iref``. Since the fc ranges were added, ``bias`` is 24 diode units
   on ``iref`` alone, and the section feeds ``iref`` to the ``vbn`` pin of ``dac_fc``, so the units
   take their gate straight from the reference and no switch sits in the way.

One wide device is not sixteen units
   A single ``nfet_01v8`` of W 32 and 16 fingers carried 15.5% more current than 16 devices of W 2
   at ss, because the kit bins its models by W and shifts V_T at the corners by W. Every mirror device
   in ``bias``, ``dac_fc`` and ``dac_q`` is now a separate instance of one unit, and each ratio is a
   count of units. The OTA tail and the ``dac_fc`` diode are the same device for the same reason.

``dac_q`` ratio off by 5.7%
   With W 8 and L 8 units, the nMOS units in ``dac_q`` sat far below ``vbt`` and ``vbq``, so the
   copy device and the units saw different drain voltages. A W/L near 0.33 brought the worst case
   (ff, 85 C, 1.9 V, FC 0) to 4.6%.

``dac_q`` slow at FC 0
   W 3, L 8 units took 1.9 us to settle within 1% after a code step, because 0.41 uA charged about
   3 pF of gate on the unit node. L 4 and W 1.3 settled in 0.53 us at the worst corner. The
   units have since grown for matching (next note), and a copy of four tail fingers (I_T/2) now
   charges the larger gate, so a step from FC 4 to FC 0 settles in 0.40 to 0.46 us.

``dac_q`` ratio spread of 3.8%
   With the diode and the units near 5 um2 each, I_Tq over I_T had a sigma of 3.8% over 30 seeds
   at tt (a scratch deck reading the tails of ``xg1``, ``xg2`` and ``xgq``), and Q at setting 2
   spanned 1.876 to 2.141. The diode is now four units of 2.6/8 and each switched unit is 2.68/8,
   which gives 2.0%. Most of what is left comes from the 96/1 tails inside the OTA cells.

Q off centre over the corners
   Q at setting 2 was centred near 2.10 over the crossings and reached 2.33 at fs and 85 C. Part
   of the spread is the MIM corner, which moves all of C_B but only about a quarter of C_A, and
   part is the excess phase of the integrators, which raises Q as Q0 / (1 - 2 Q0 phi) with phi
   the lag of each. The lag of one cell at 2 MHz was 1.56 degrees at tt and 2.56 degrees at fs,
   both at 85 C. Neither cancels in the section, so k in ``dac_q`` now sets Q at 1.96 at tt,
   which spans 1.85 (ff, 0 C, 1.9 V, MIM high) to 2.13 (ss, 0 C, MIM low). Q setting 1 moved from
   Q code 8 to Q code 7 with it. The damping pair still runs at about half the integrators'
   current density, because the four OTAs must stay one drawn cell, and the ratio of pair
   transconductances moved only 1.914 to 1.964 over the corners.

Ringing that was not there
   The trapezoidal integrator made the replica tail currents ring by 5% between time points, which
   read as slow settling. Settling runs use ``method=gear``.

Base switch drop
   The minimum-width always-on switch of the ``dac_fc`` base dropped 78 mV at high ``vbt`` because of
   body effect. It is W 1 now, and the drop of up to 75 mV moves the current by less than 0.2%.

OTA
---

Sinks that did not scale
   A sink of W 24 with six fingers did not carry six times the current of a W 4 device with one,
   since the two land in different model bins. The output common mode moved by 30 mV. Every current
   ratio in the cell is now a count of identical units, and the bias pMOS copies use the 12 um finger
   of the tail.

Gate held off its input by gmin
   With two equal diode-connected lvt devices in series and their wells on the shared middle node,
   the gate sat 215 mV below its input at ss and 0 C. There the pseudo-resistance is near 1e11 ohm,
   so ngspice's 1 pS gmin across the well junction moved the gate (51 mV sigma between the two sides).
   The two devices are now unequal: the narrow one (0.42/1) from the gate to the middle node sets the
   resistance, and the wide one (2/0.35) from the middle node to the input carries the well, so the
   junction and gmin return through the low side. The gate error is 4.7 mV at ss and 0 C and below
   0.1 mV at 85 C (coupler bench).

Coupler corner over 20 kHz at fs and 85 C
   In this kit the fs corner makes ``pfet_01v8_lvt`` about three times faster in weak inversion
   than ff, so the 0.42/1 corner device put the coupler corner at 22.1 kHz at fs, 85 C, 1.7 V and
   MIM low, against at most 20 kHz. Its own V_T mismatch moved the corner by about a quarter per
   sigma on top. The corner device is now 0.42/2.5, which gives 6.59 kHz there and 5.15 to
   7.89 kHz over 30 seeds (sigma 0.67 kHz), from ``signoff sim signoff/zarqbp.toml coupler
   --corner fs_hot --samples 30`` on the schematic.

Gate DC error at sf and 0 C
   With the corner device's n-well on the middle node, the junction of that well and ngspice's
   gmin across it drew current through the return device to the input. At sf and 0 C the return
   device is slowest, and the gate sat 15.1 mV off its input (limit 10 mV). Both devices of a side
   now share one n-well on the driving net, so the middle node has no junction to ``vss`` and
   nothing flows through the return device. The error at sf_cold fell to 0.002 mV (coupler bench,
   schematic).

Q raised by the coupler corner
   Q at setting 2 was 2.33 at fs_hot and fell to 2.18 with the longer corner device alone. Above
   its corner the coupler passes a - j (1 - a) f_HP / f, so each OTA lags by about
   (1 - a) f_HP / (a f) radians, 1.2 degrees at 2 MHz with f_HP at 22 kHz. A lag in the two integrators
   raises Q by about Q times their sum, 8% here. With f_HP at 6.6 kHz the lag is 0.35 degrees.

Pseudo-resistance spread
   One lvt diode size cannot give both about 1e8 ohm at ff and 85 C and a few 1e10 ohm at ss and
   0 C, because the resistance spreads by about 1e4 between those corners. The narrow device is sized
   for the 85 C corner (6 kHz at ff against the 20 kHz limit), and at ss and 0 C the resistance is
   near 8e11 ohm, so the coupler pole there is about 0.24 Hz. After a supply ramp the gates therefore
   sit 0.2 to 0.4 V low for a long time, which the pMOS pair tolerates: the tone at ``bp`` is within
   1 dB of its steady amplitude at the end of the ramp at every corner checked (startup bench).

Transconductance short at the top code
   G was only 76 uS at I_T = 45 uA, because the sinks sat 25 mV into saturation and took 16% of the
   signal current. A wide lvt cascode (40/0.35) gives the sinks 80 to 110 mV of margin and 99.6 uS.

Noise from the sinks
   The first cell gave 112 nV/sqrt(Hz) at the input, 79% of it from the nMOS sinks, whose channel
   noise per unit gm is about 3.5 times that of the lvt pair in this model. Sinks of 2/6 at gm/Id
   near 10 give 92.5 nV/sqrt(Hz).

DDA tails in triode
   With the DDA tails on the sink gate line, they went into triode at a 90 uA tail (the damping OTA
   at Q code 15) and the output common mode moved by up to 37 mV. The tails have their own
   weak-inversion reference now, so the local bias is I_T/4 rather than I_T/8. The cell still draws
   2.2 to 2.3 I_T.

CMFB margin of 59 degrees
   With three cells on one node the common-mode loop had 59 degrees and a DC gain near 100, because
   the top source was in triode. A 1:1 mirror, a top source of 8/1 and a wide short top cascode
   (16/0.35) give 74 degrees or more and a gain near 240.

Q and linear range at Q setting 2
--------------------------------

These notes come from scratch copies of the section with the schematic OTA and 100 fF from each gate
to ``vss`` in place of the drawn wiring, at tt unless they say otherwise, and then from the extracted
OTA.

Damping OTA at half the integrators' density
   ``xgq`` ran at I_T/2 through a pair as wide as the integrators', so its G over I followed the
   inversion level, and Q at setting 2 moved with the fc code and the process (2.35 at FC 0 at
   fs_hot). It was also the first OTA to compress, so the gain at Q setting 2 rose with amplitude. The
   C1 of every OTA is now split into segments of 3, 1 and 2 units, which the section ties to the
   input or to ``vss``. The damping OTA takes three of six units at I_T (Q code 6), so G_q = G/2 at
   the integrators' current density and with the same C_T, and its linear range at its input is
   twice theirs. Q at setting 2 then read 1.994, 2.009 and 2.001 at FC 0, 15 and 63.

Integrators set the HD3 at Q setting 2
   A first split of 8 C1 to 6 Cw units (a near 0.40) gave HD3 at Q setting 2 of -55.7 dBc at tt and
   -51.5 dBc at sf_cold, against the project's -55 dBc. Each OTA was made more linear in turn: the
   damping OTA at a quarter of the share and twice the current gave -54.3 dBc, twice the fold
   current in every cell -56.8 dBc, the input OTA at half its share and twice its current -57.3 dBc,
   and the integrators at half their share and twice their current -80.6 dBc. The integrators'
   linear range sets it, so the split is now 6 to 8 (a near 0.37 on the drawn cell), which costs
   current at a given f_c. On the extracted OTA, HD3 at Q setting 2 is -62.6 dBc at tt and -57.0 dBc
   at ff_cold, and the power at the 4 MHz code is 0.609 mW.

Peak gain
   With the input OTA on all six units the peak gain at Q setting 2 is 2, and ``bp`` carries twice
   the input. Three units (G_in = G_q) give 0 dB at the peak, which the ``function`` row (at least
   0 dB at every corner) cannot hold, since the tone gain falls up to 1.1 dB away from tt. Four
   units give a peak gain of 3.2 dB at tt and a worst tone gain of 2.05 dB at ss_hot. The
   input-referred noise rose with the lower gain and the lower a, from 275 to 411 uVrms at tt and
   to 494 uVrms at fs_hot.

Q at FC 0 raised by the coupler
   With the damping density matched, Q at setting 2 still reached 2.34 at FC 0 at fs_hot. Above its
   corner the coupler lags by about (1 - a) f_HP / (a f), which at 0.55 MHz and f_HP near 7 kHz
   raises Q by about 10%. The corner device is now 0.42/5 in place of 0.42/2.5, which puts the
   coupler corner at fs_hot and 85 C at 3.5 kHz, and Q at FC 0 there at 2.17 (2.19 on the drawn
   cell). The gate DC error stays under 0.41 mV.

Q code 0 unstable at fs_hot
   With one base unit in ``dac_q``, the damping tail was I_T (1 + Q code) / 8, so Q setting 2 fell on
   Q code 7 and Q code 0 asked for Q 16. The model's sweep of every Q code at fs_hot found the poles
   of Q code 0 in the right half-plane (a 40 dB peak and a phase step of 190 degrees at 1.86 MHz),
   because the integrators' excess phase takes more damping away than G/16 gives. ``dac_q`` now has
   two base units, so the tail is I_T (2 + Q code) / 8 and Q setting 2 is Q code 6 at I_T. At the
   2 MHz code the Q codes now reach from 9.4 (code 0) to 1.00 (code 15, Q setting 1) at tt, and
   Q code 0 gives 11.1 at fs_hot with stable poles.

Q spread at 4.5 sigma
   ``make mc`` gives Q at setting 2 a sigma of 0.042 over 300 seeds at tt, no less than before the
   damping OTA was matched, because it comes from the current ratio of the damping tail to the
   integrators' tails and not from the pairs. At fs_hot, where MIM low makes C_B smallest against the
   fixed 2 pF load, Q is 2.139, so 4.5 sigma reaches about 2.33 against 2.3, while 30 seeds there
   span 2.103 to 2.212. Two attempts in scratch copies, 100 seeds of ``typ`` at tt each, against
   0.0399 for the design: twice the ``dac_q`` nMOS units at the same currents gave 0.0387, and a copy
   of eight tail fingers into eight diode units gave 0.0336 at half an I_T more supply current. Neither
   brings the 4.5-sigma figure inside, so neither is taken. What is left is the 96/1 tail mirrors of
   the four cells and ``dac_q``'s output diode, and the MIM corner of C_B. The estimate stands in
   ``signoff/pending``.

C_B against the drawn ports
   On the extracted cell, with C_B of four 17 x 17 um units a side, Q at setting 2 was 2.20 at tt,
   because the inputs and outputs of three OTAs hang on ``bp`` against two on ``lp``, so C_A had
   grown against C_B. C_B is now four 18 x 18 um units a side, which gives Q 2.009 at tt, and the fc
   codes nearest 2 MHz and 4 MHz are 14 and 39.

Code ranges
-----------

These notes come from scratch copies of the section with the extracted OTA, one bench at one corner,
unless they say otherwise, and then from ``signoff run signoff/zarqbp.toml`` at commit af32e16.

fc steps of 9.5% near 1 MHz
   With I_T = I_u (5 + FC), neighbouring codes differed by 17% at FC 0 and 9.5% near 1 MHz, so a
   channel tuned there could miss its centre by 4.75%. A single linear code with steps under 4% at
   1 MHz needs about 8 bits and a unit under half the old one, whose top step nears the 0.25% of
   ``fc_step_min`` and whose largest carries can step backwards over mismatch. We kept a 6-bit code
   and added a range bit ``fc6`` above it. In the fine range the 24 units of the ``fine`` reference
   join the 24 of ``bias`` on ``vbn``, so every unit carries half its coarse current with the same
   device, model bin and area. The fine range is I_c (20 + code) / 2 and the coarse range I_c (43 +
   code), with I_c near 0.417 uA, so the 7-bit code raises f_c at every step. In the sign-off run the
   largest step whose f_c lies in 1 to 4 MHz is 3.62% at ff_cold and 2.81 to 3.44% elsewhere, the
   smallest step is 0.70% (fs_hot, at the top code), and the smallest rise of I_T over 30 seeds at
   six corners is 144 nA (sf_cold) against a nominal fine step of 209 nA. With the fine reference
   held off in a scratch copy, the model bench read a largest step of 71% and a smallest of -42% at
   tt, so both step rows fail without the fine range.

FC 0 too high for the cascade
   The cascade's lower section sits at 0.768 of the cascade's centre, so the cascade reaches a
   centre of 1.0 MHz only where FC 0 gives at most 0.768 MHz. With a fine range of I_c (20 + code) / 2,
   FC 0 gave 0.768 MHz at tt and 0.831 MHz at ff_cold, and the cascade's lowest centre was 1.08 MHz
   there. The base of both ranges went from 20 to 17 units and the coarse base from 23 to 24, so the
   fine range is now I_c (17 + code) / 2 (3.6 to 16.8 uA at tt) and the coarse range I_c (41 + code)
   (17.1 to 43.4 uA). The step at a given f_c stays where it was, because it depends only on the
   unit, and the range step from FC 63 to 64 falls from 3.3% to 2.2% in I_T (2.7% to 1.8% in f_c at
   tt). The odd base unit takes the end of the centre row of the drawn array, beside a dummy tied to
   ``base``, which leaves the coarse centroid exact and the base centroid 0.09 finger off centre. FC 0
   now gives 0.667 MHz at tt and 0.722 MHz at ff_cold, the top code at least 4.77 MHz (tune bench at
   five corners), the 2 MHz and 4 MHz codes moved to FC 44 and FC 93, and the smallest rise of I_T
   between codes over 30 seeds at six corners is 137 nA (``signoff/dac_fc.toml``). The sign-off run
   at 72485d5 gives the cascade's lowest centre at most 0.959 MHz (ff_cold).

The model's steps against the transistors
   ``signoff sim signoff/zarqbp.toml typ --at fc_code=0,...,127`` at tt and ff_cold at commit
   af32e16 ran the transistor section at every fc code, beside ``make model`` at the same commit.
   The model's f_c lies within -0.41 to +0.20% of the transistors' at tt and -0.49 to +0.32% at
   ff_cold, and its steps between neighbouring codes within 0.03 percentage points of theirs. The
   largest step in 1 to 4 MHz is 3.324% in the model and 3.307% on the transistors at tt (FC 6 to
   7), and 3.617% and 3.588% at ff_cold (FC 4 to 5). The smallest is 0.753% and 0.744% at tt (FC
   126 to 127), and the range step from FC 63 to 64 is 2.739% and 2.752%. Q at setting 2 stays
   within 1.990 to 2.011 over the 128 codes at tt and 2.089 to 2.106 at ff_cold.

Damping tail out of saturation at 2.8 I_T
   Q setting 1 sat on the top Q code, so Q there was 1.07 at fs_hot and 1.18 at the top fc code, and
   no code reached Q 1. Scaling the ``dac_q`` units so that the top code gave 2.83 I_T brought Q at
   the top code and FC 63 to 0.954 at fs_hot, 0.918 at ff_cold, 0.805 at ss_cold and 0.861 at tt,
   but left the damping tail 32 mV above V_dsat at sf_cold against the 50 mV of ``tail_margin``
   (78 mV at 2.125 I_T). Current alone cannot widen the range, so ``damping_select`` now puts the
   damping OTA's other three C1 units on ``bp`` when ``q4`` is high, which doubles G_q at the same
   current. Q setting 1 is Q code 22, all six units at I_T, so Q follows unit ratios at both
   settings. ``dac_q`` keeps its 4 bits and its top of 17/8 I_T, and Q code 0 keeps its I_T/4.
   In the sign-off run Q setting 1 reads 0.950 (ss_hot) to 1.056 (fs_hot), and Q at the top code
   reads at most 0.611 (fs_hot, top fc code). With ``q4`` held low in a scratch copy at tt, Q at the
   top code read 1.082 and Q setting 1 read 2.009, so both rows fail without the switch.

Switched segments must keep their DC
   A segment switched between ``bp`` and ``vss`` would step its plate by 0.8 V and lift the damping
   OTA's gates by about 0.15 V, which returns through the pseudo-resistors over up to a second at
   sf_cold. The unused segments therefore sit on ``vcm``, at the DC of ``bp``. f_c falls by about
   1.2% when ``q4`` rises, from the extra load of three C1 units on ``bp``.

Switch resistance at ss and 0 C
   The first ``damping_select`` used transmission gates of W 2, which gave 2.36 kohm at ss_cold
   (1.00 kohm at tt). W 4 gives at most 1.02 kohm, which with the three units' 0.1 pF lags by under
   0.1 degree at 2 MHz. The ``dac_fc`` switches drop at most 24 mV (fs_hot, every bit on) and the
   fine reference's switch at most 8.2 mV, from operating points at the six corners.

Seeds drawn afresh by the new devices
   The mismatch of each device is drawn in the order of the netlist, so every device added to
   ``dac_fc`` moves the draw of every device after it. With 74 unconnected devices added to the old
   ``dac_fc``, Q over 30 seeds at tt spanned 1.920 to 2.084 against 1.969 to 2.082 before. One
   scratch copy of this design (its switch cell named otherwise and drawn at W 2) read Q up to 2.308
   at fs_hot over 30 seeds, over the 2.3 of ``q_mismatch``, and the sign-off run reads 2.206. A
   100-seed study of the mirrors alone (the ``vbt`` diode, two loop tails, ``dac_q`` and the damping
   tail as 96/1 devices at 1.0 V) gave 1.15% sigma for each tail device and 1.83% for the damping
   tail against the loop tails, almost all of it from the tail devices, so a larger ``dac_q`` would
   not narrow Q. The tails belong to the OTA cell, and the 4.5-sigma estimate stays in
   ``signoff/pending``.

Measurement
-----------

Common-mode loop gain read at 180 degrees
   The ``cmfb`` bench drives ``vcm`` and reads T = H/(1 - H) from the output common mode. At 1 kHz
   H came out 1.0033, so T read 300 at -173 degrees and the phase check refused it. The DDA's
   reference and sense inputs differ in gain by a fraction of a percent, and the section's outputs
   feed the next OTA's common mode, so 1 - H is not trusted where T is large. The margin is now
   judged from the point where |T| has fallen to 10, where the error is below 4%. Breaking the loop
   at the sense gates in a scratch copy of the cell gave margins within 1.5 degrees.

Planted fault read as an error
   With the damping OTA uncrossed the section oscillates near 2.3 MHz, so the 2 MHz tone was not
   steady and the tone gain was refused. A refusal is not a failing figure, and the fault went
   uncaught. The ``tone`` bench now takes the rms gain of the whole output over the last eight
   periods, which reads 27 to 30 dB for the oscillating section and matches the tone gain of a
   working one.

Gate DC error taken for a missing unit prefix
   With the pseudo-resistors in the driving net's well, the largest gate DC error over the six
   corners fell to 0.12 mV against the 10 mV limit, and signoff reported the row as not measured,
   since a figure that far under its limit seems not to be printed in mV. The post script prints
   it in mV on purpose, so the ``coupler`` bench lists ``gate_dc_error_mv`` in its ``as_printed``.

Coupler corner refused at 0 C
   The magnitude method needed a flat lowest decade, and at 0 C the pole sits near 0.24 Hz, so the
   coupler bench failed at ss_cold and took the gate DC error with it. The corner is now read where
   the phase of h minus its plateau falls through -45 degrees, which is exact for a first-order
   shelf and needs no flat low end.

Gain that rose with amplitude on the bare schematic
   With no gate wiring, f_c at the 2 MHz code sat at 2.40 MHz, so the tone gain at 2 MHz rose from
   0.94 dB at 10 mVpp to 3.04 dB at 0.35 Vpp while the integrators compressed and f_c fell toward the
   tone. The range figures only mean something at the code chosen for the netlist that is run, so
   ``make range`` runs on the extracted OTA, and ``doc/range.md`` names the netlist.

HD3 that fell back below -40 dBc
   On the bare schematic HD3 at Q setting 2 crossed -40 dBc at 0.249 Vpp, fell back under it at 0.7
   to 0.9 Vpp and rose again. ``measure/linearity.py`` takes the first crossing going up, and the
   generated page lists the points that fall back.

Layout
------

Divider ratio lost to wiring
   The first drawn cell kept the 7:11 coupler ratio, and its extraction gave a = 0.285 at the
   2 MHz code against 0.354 on the schematic, so f_c at FC 14 fell from 2.05 to 1.46 MHz. Each row
   of the coupler array carries an m4 lane for ``gp``, ``vss`` and ``gn`` over every unit, which put
   86 fF from each gate to ``vss``, 26 fF between the gates and 10 fF from each gate to the other
   input. The array now holds 7:7 units, which gives a = 0.352 on the extracted cell. The rest of
   the drop comes from the extra capacitance on ``bp`` and ``lp`` and was taken up by the fc codes
   (16 and 43 in place of 14 and 37) and by k in ``dac_q``.

n-well junctions at LVS (since removed)
   Magic extracts each n-well's capacitance to the substrate but draws no junction device, so the
   ``diode_pd2nw`` lines of the schematic fail LVS. A netlist of the project's own that adds them
   is refused too, because only resistors and capacitors may be added to an extraction. The
   junctions stay in the schematic, sized as drawn, and ``make layout`` adds them to Magic's
   extraction with the area and perimeter of each drawn well (``layout/ota_wells.py``). That
   netlist is what every bench simulates. LVS of ``signoff/ota.toml`` stays open under a
   ``tool:`` row, and ``signoff/ota_lvs.toml`` matches every drawn device against the schematic
   less the junction lines. The capacitance of each well is then counted twice, once by Magic and
   once in the junction model, which is a few femtofarads on nets that are driven. Since the pseudo-resistor
   devices moved into the driving net's well, no junction sits on a floating node, and the gate
   DC error no longer depends on them. The fault was in the schematic, not in the tool: a well
   junction is a parasitic of the drawing, and Magic already extracts the well's capacitance. The
   junctions are now out of ``ip/ota.spice``, and every bench simulates signoff's own extraction,
   which passes LVS. The ``coupler`` bench gave the same figures with and without them (6.3592 and
   6.3593 kHz at fs_hot and 85 C, a gate DC error of 0.0020 and 0.0021 mV at sf_cold).

Gate lanes over the other side's units
   Each row of the coupler array carried an m4 lane for ``gp`` and one for ``gn`` over every unit,
   so each gate lane crossed the other side's top plates and inputs. The extraction gave 21.96 fF
   from ``gp`` to ``gn``, 8.94 fF from ``gp`` to ``inn`` against 5.80 fF from ``gn`` to ``inp``, and
   the two sides' shares of a differential input differed by 1.96% at tt and 2.29% at fs_hot
   (``ota_divider``). The p side now fills the left half of the array and the n side is its mirror
   image, with the n side's inputs and gate on trunks right of the array. Each lane runs from its own
   trunk over its own units only. The gate-to-gate capacitance fell to 0.94 fF, each gate sees
   0.03 fF of the other input, and the side mismatch is below 0.008% at every corner (a_p 0.37555
   and a_n 0.37558 at tt, against 0.35068 and 0.35762 before).

Pair fingers on a diffusion edge
   The pair's dummies were separate islands, and ``xinp`` held the finger at each end of the pair's
   diffusion. With each finger's sa and sb in a scratch deck, the kit's stress model gives ``xinp``
   more current than ``xinn`` at the same V_SG, 3.1 to 3.5 mV at the gate at tt (about 9 mV at the
   input), and the extraction passes no sa or sb, so no bench saw it. The dummies are now fingers of
   the same diffusion, two at each end, and the pattern read backwards with A and B exchanged is
   itself, so both sides see the same distances to the diffusion's edges. The same deck gives no
   offset at tt. It was not run at other corners.

Common centroid with paired drains
   With the dummies tied to ``cs``, every drain is shared by two fingers of one side, so the twenty
   active fingers form ten pairs, and no order of five pairs a side puts both centroids at the
   centre. Two dummy fingers inside the diffusion, each between ``cs`` columns, make a pattern that
   is common-centroid and mirror-matched at once (DDAADBBBBAABBAABBAAAADBBDD, D on ``cs`` on every
   terminal, so LVS drops them). The left dummies are strapped below and the right ones above, which
   leaves the ``gp`` strap contacted at the left end and the ``gn`` strap at the right end, each on
   its own trunk's side. Each active finger's distance from its gate to the diffusion's left and
   right edges, in um:

   ====== ==== ====== ====== ====== ==== ====== ======
   finger side left   right  finger side left   right
   ====== ==== ====== ====== ====== ==== ====== ======
   2      A    1.845  18.225 13     A    10.425 9.645
   3      A    2.625  17.445 14     A    11.205 8.865
   5      B    4.185  15.885 15     B    11.985 8.085
   6      B    4.965  15.105 16     B    12.765 7.305
   7      B    5.745  14.325 17     A    13.545 6.525
   8      B    6.525  13.545 18     A    14.325 5.745
   9      A    7.305  12.765 19     A    15.105 4.965
   10     A    8.085  11.985 20     A    15.885 4.185
   11     B    8.865  11.205 22     B    17.445 2.625
   12     B    9.645  10.425 23     B    18.225 1.845
   ====== ==== ====== ====== ====== ==== ====== ======

cs track beside gp
   The ``cs`` and fold tracks of the pair row come in from the left trunks, so the first cut had
   ``cs`` 0.2 um from the track of ``gp`` over 18 um and nothing beside that of ``gn``. ``gp`` carried
   1.0 fF more wiring than ``gn``, and the side mismatch was 0.24% at ff_cold. Two empty track heights
   between the gate tracks and ``cs`` brought the difference to 0.03 fF and the mismatch to 0.008%.

Cell name taken from the path
   Magic's ``save build/layout/ota`` named the cell after the path, so the GDS held no cell
   ``ota``. The script changes into ``build/layout`` before it saves.

Labels on vias
   Port labels placed on a via moved onto the via layer. They now sit 0.3 um off the via.

Short m3 trunks
   Short trunks broke the m3 minimum area rule (met3.6). Every trunk now runs 0.4 um past its
   end vias.

Latch-up spacing at the pair
   The right half of the input pair was more than 15 um from an n-tap (LU.3). A second ``cs`` tap
   sits at the right end.

Automatic net names
   Magic's own names for inner nets broke the benches' probes on ``gp``, ``cs`` and the like.
   Every inner net is labelled in the cell.

Layout of the bias, the DACs, damping_select and C_B
----------------------------------------------------

With every leaf drawn, the section's benches simulate each one as signoff extracts it. These are the
failures met on the way, each in scratch runs at one corner unless the note says otherwise.

Probes on device names
   The ``offset`` bench read each tail's V_dsat on the ``dac_fc`` and ``dac_q`` diodes by name
   (``@m.xdut.xdacfc.xdiode...``), and the model bench read the damping tail's current on the
   ``dac_q`` diode the same way. Extraction renames every device, so both would have stopped. A probe
   device of the tail's size now sits in the deck at each diode's V_SG, with its drain held at the
   diode's voltage by a follower so that it loads nothing. ``tail_margin`` gave 78.45 mV at sf_cold
   both ways on the schematic leaves, and the model's damping tail is read on such a copy. The tail
   headroom now has a bench of its own (``headroom``), so the 120 seeds of ``offset`` skip its
   operating point.

Odd units on shared drains
   Two unit fingers of one net share each drain column, so a net with an odd count has one finger
   left over. ``dac_fc``'s bit 0 and its 23 coarse units, and ``dac_q``'s bit 0, take the ends of
   the centre row beside a dummy with every terminal on their own drain, which LVS drops. The same
   pairing is why the planted slip moves a pair of bit 5 units onto bit 4 (18 and 30 units), not one:
   a single finger cannot change its drain without its partner.

Substrate taps under the arrays
   Magic's full rules want every n-diffusion within 15 um of a substrate tap, which rows of 14
   fingers of L 8 exceed. A tap strip runs under every row of units.

Transconductance check at the top of the sweep
   With the leaves extracted, the model bench stopped at fs_hot because the ``ota``'s forward
   admittance at 1 uA had a phase of -90.08 degrees at 20 MHz, the top of its AC sweep (-89.82 degrees
   before). Its real part went negative there, and the check held it positive over the whole sweep.
   The fit reads each current's admittance at its own f_c, under 6 MHz, so the check now holds the
   sum over the segments positive up to 10 MHz and each segment at the lowest frequency.

C_B grew with its wiring
   The extracted ``cb`` carries about 47 fF a side more than its eight units alone (2.682 against
   2.635 pF at tt), which moved f_c at the 2 MHz code down by about 0.9% at tt. It stays inside
   ``function_typical`` and the codes were left as they are.

``q_tail_ratio`` on the edge
   Over 30 seeds the ratio of the damping tail to the main tail at Q setting 2 has a sigma of 2.2 to
   2.3%, so 5% is about two sigma. On the schematic leaves the seeds reached 0.920 at sf_cold. The
   extracted cell draws other numbers for the same seeds, which gave 0.9513 to 1.0412, inside the
   limit. The row is met as drawn, but it rests on the seed draw, and the spread is the one that
   stands under ``q_spread``.

``damping_select`` near 1 V
   The transmission gates give 1.04 kohm at 0.8 V but 3.26 kohm at 1.0 V at ss_cold, because the
   pMOS half at L 0.35 is weak there. The row holds 3.7 kohm, the resistance that lags the
   segments' 0.12 pF by one degree at the highest f_c, so the margin is 12%.

Sign-off time
   With the cells' own runs added, ``make check`` took 10 min 21 s on 8 cores. The section's spec
   was busy on all 8 cores for 431 of its 458 s, so only less work could shorten it. The ``tone``
   and ``hd3`` benches now step at most 1/128 of a period (HD3 moved by 0.03 dB at tt and ff_cold),
   ``startup`` at most 1/32, the model's DC sweep runs at nine of its seventeen tail currents (f_c's
   agreement unchanged, V_L at tt 0.3% higher), and the cells' runs and pytest go beside the
   section's. Aiming ``xgq_uncrossed`` at the short ``typ`` bench did not work, because the undamped
   loop leaves ``typ`` with no figure at all and signoff counts only a row that goes from pass to
   fail. The fault stays on ``function``.

Cascade
-------

These notes come from scratch decks of the cascade with every leaf extracted, one bench at one corner,
unless they say otherwise.

The 10 uA reference cannot be shared as a node
   Each section's ``iref`` pin is the gate and drain of its own ``bias`` diodes, and in the fine
   range ``dac_fc`` adds 24 more to that node. Tying the two sections' ``iref`` pins to one 10 uA
   source would halve every unit current, and a section's range bit would move the other's f_c. The
   cascade therefore takes the pin's 10 uA into eight nMOS units and hands each section its own copy
   from one pMOS diode and two equal pMOS outputs, so the two sections' currents differ only by the
   mismatch of those outputs, and every change of the reference moves both alike.

The passband at -1.6 dB with the section's own gain
   A section at Q setting 2 has a peak gain G_in/G_q of 4/3. At the cascade's centre each section
   stands 3.3 dB below its own peak, so two such sections give about -1.6 dB, under the 0 dB that the
   cascade must keep. The section's pins ``gainp`` and ``gainn`` take the input OTA's last two C1
   units. Tied to ``vss`` they leave the section as it is signed off, and tied to the inputs they
   give G_in = G, a peak gain of 2, with f_c and Q unchanged, because neither depends on G_in. Both
   sections take them on their inputs in the cascade.

Order of the sections
   At its own centre a section's ``lp`` swings G/(omega C_B) times ``bp``, so at the cascade's centre
   the upper section's ``lp`` carries about 1.36 times its ``bp`` and the lower section's about 0.80
   times. With the lower section last, its ``lp`` stays under the output, and the upper section's
   ``lp`` ends at the output's swing when the lower section's gain is 2. With the upper section last,
   its ``lp`` would carry 1.36 times the output whatever the gains. With the second section's gain
   pins on ``vss`` in a scratch copy at tt, the passband fell to 3.28 dB and the upper section's ``lp``
   rose 1.76 dB above the output, so ``bp4_internal_swing`` fails without them.

First section's load
   The second section's input measures 0.17 pF a side at 2 MHz and tt (an .ac of the section with its
   gain pins on its inputs, driven differentially from ideal sources). One 30 x 30 um
   ``cap_mim_m3_1`` a side (1.82 pF at tt, 1.61 pF at ff_cold and 2.04 pF at ss_hot) and 20 fF of
   wire bring ``mid`` back to 2.0 pF at tt. The trim is MIM, so it follows the MIM corners where the
   bench's 2 pF does not.

Codes
   The design codes come from the cascade's own .ac at tt over eight pairs near 1.302 and 0.768
   times 2 MHz, since the first section's load and drive differ a little from the section's bench.
   FC 64 over FC 28 gives a centre of 1.999 MHz, 0.06 dB from the Butterworth, and FC 65 over FC 28
   gives 2.019 MHz and 0.001 dB. The sections' f_c ratio at these codes is 1.659 against the
   prototype's 1.695, because the cascade's centre is read from its edges. The end pairs keep that
   ratio at tt: FC 14 over FC 0 and FC 127 over FC 79.

Benches within the CI budget
   The first draft of ``bp4_startup`` kept the section's step sizes and took 122 s of one core a
   corner, and ``bp4_hd3`` over 7 us took 44 s. Steps of at most 1/8 of a period (32 points a
   period kept) read the tone 0.4 dB low in the ramped and the steady run alike, so the settling
   time is unbiased, and took 42 s. ``bp4_hd3`` settles for 5 periods, after which the tone moves by
   0.002 dB over the record and HD3 by 0.1 dB, and takes 38 s. The ramped run ends 25 us after the
   ramp, so the bench reports settling up to about 20 us and gives no value, which fails, beyond.
   The sign-off run at 72485d5 with the cascade took 11 min 19 s on 8 cores (while another job used
   up to three of them), 439 s of spec and 238 s of faults. Each of the three faults ran with two
   jobs, so the layout fault's model bench ran its six corners in three rounds. The gate shifts left
   the model bench for ``make model``, and the run now gets one job more than the machine's cores,
   which gives each fault three. ``.ci/run`` on a clean clone of a5e1558 then passed in 17 min 11 s
   with 114 min of CPU (zarqbp spec 782 s, faults 226 s, pytest 291 s beside them). The host ran
   about 1.5 times slower than earlier that day: the ``startup`` bench of the unchanged 7e78a2d at tt
   took 116 s against 74.5 s at 02:20, so the run would take about 11.5 min at the earlier speed,
   still over the 10 min that CI is held to here. ``ci_time`` in ``signoff/pending`` keeps it open.
   The cascade's benches take about 12 min of CPU at the earlier speed, and the model bench with its
   layout fault about 6 min more than before the cascade.

First section's load left off one side
   With ``xloadn`` missing (the fault ``cascade_load_missing``), the deviation from the Butterworth
   rises to 0.98 dB at tt, 0.65 dB at ss_hot and 1.39 dB at ff_cold, so its 1 dB row would catch it at
   one corner only. The attenuation at a quarter and four times the centre falls from 28.2 to 29.3 dB
   to 22.8 to 23.9 dB at every corner, so the fault is aimed at ``bp4_attenuation``.

Cascade at the crossings
   ``bp4`` and ``bp4_tune`` ran once at the thirteen crossings of ``crossings/zarqbp.toml`` (``signoff
   sim crossings/zarqbp.toml bp4 bp4_tune`` at 865c889), and ``make crossings`` now runs them with the
   section's benches. Every cascade row held there. The closest are the lowest centre, 0.988 MHz at
   sf, 0 C, 1.7 V and MIM low against 1.0 MHz, the deviation, 0.328 dB at ss, 0 C, 1.7 V and MIM low,
   and the upper section's ``lp``, 0.13 dB under the output at fs_hot. The centre at the design codes
   spans 1.659 to 2.267 MHz over the crossings, as the section's f_c does; its 1.9 to 2.1 MHz row is
   held at tt only, where the codes are chosen.

Closest rows
   In the sign-off run at 72485d5 the upper section's ``lp`` at fs_hot sits 0.13 dB under the output
   (``bp4_internal_swing``), as the ideal gains of 2 predict. HD3 is worst at ``mid``, the first
   section's ``bp``: -48.6 dBc at sf_cold against -60.6 dBc at the output, since the second section
   passes 6 MHz about 14 dB less than 2 MHz (Q 2 at 1.54 MHz). ``make cascade-range`` at tt puts HD3
   at ``mid`` at -42.8 dBc for 0.15 Vpp in and -37.0 dBc for 0.2 Vpp, where the section alone reaches
   -40 dBc only at 0.665 Vpp (``make range``). The first section runs at a peak gain of 2, so ``mid``
   carries about 1.4 times the input, and its damping OTA sees ``mid`` on three units. The cascade's
   linear range is therefore about a quarter of the section's, about 44 dB of dynamic range to -40 dBc
   over its 401 uVrms of noise at tt.


Behavioural model
-----------------

``model/zarqbp.va`` describes the section as its four transconductors. Each one drives
G V_L tanh((v_in - V_os) / V_L) into its output pair, through a lag of time constant tau, with an
output conductance g_o a side, the input capacitance and output capacitance of one ``ota`` on its
nets, a common-mode conductance for its CMFB and a white input-referred noise. ``xgin``, ``xg2`` and
``xg1`` take the ``dac_fc`` current I_T of the range that ``fc6`` selects, each range with its own base
and bit currents, and ``xgq`` takes I_T times the ``dac_q`` share of its code. ``xgq`` has two sets of
laws, one for its three units on ``bp`` (``q4`` low) and one for all six (``q4`` high), and the code
pin picks between them. Each law of one ``ota`` (G, V_L, tau, g_o, g_cm, C_in, C_out, the noise
density and the supply current) is a cubic in ln(I / I_norm), with I_norm the tail current of the
2 MHz code. C_B (the ``cb`` cell, extracted) and the wiring on ``bp`` and ``lp`` are the section's own
capacitors, read from ``ip/zarqbp.spice`` and the netlist, and simulated with the corner's MIM model.

``model/fit.py`` takes every parameter from block runs at the corner, through the header and netlist
that signoff hands the model bench. These are the currents of ``dac_fc`` at all 128 codes, of
``dac_q`` at its 16 codes and all fc codes and at its least (FC 0 and Q code 0), and one extracted
``ota`` at 17 tail currents from 0.8 to 60 uA, set by an ideal sink on the ``dac_fc`` diode (its DC
transfer at every other one of them). The fit
stops when the least damping tail or the largest tail of the model's code sweeps falls outside that
sweep. The damping tail reaches 17/8 of the top main tail (about 94 uA at tt) only at high fc codes
and the top Q codes, where the laws of ``xgq`` are extrapolated. At each current we run AC from 100
kHz to 20 MHz with each of the three C1 segments (``inp``, ``inbp`` and ``incp``, with their n sides)
driven differentially alone, and with the outputs driven. We also run AC at 1 kHz with the outputs
driven in common mode, a DC sweep of ``inp`` and ``.noise`` of the output current. AC runs superpose,
so each instance's forward transconductance and input admittance are the sums over the segments that
it ties to its input, and its noise is the output noise over its own gain. ``model/blocks.py`` reads
these segments from ``ip/zarqbp.spice``, with the segments of ``xgq`` on the outputs of
``damping_select`` counted in its laws for ``q4`` high, and stops on any other wiring. The model bench
then runs the compiled model and the transistor section at the 2 MHz code and Q setting 2, and sweeps
every fc code with the model.

The fit met three failures on the way, each at tt in scratch runs of the bench.

Laws over too wide a range
   Over 0.3 to 60 uA, the cubic for G missed the simulated G by up to 6.8% at the ends, because G
   goes from weak to moderate inversion there. The sweep now starts at 1 uA, and the worst misfit of G
   is 0.4%. The least tail of any code is that of ``xgq`` at FC 0 and Q code 0. With the DAC's floor
   lowered for the cascade it fell to 0.91 uA, under the sweep, and the model bench stopped with no
   figure. The sweep now starts at 0.8 uA, and the bench at tt gives a smallest f_c step of 0.77% and a
   largest in-band step of 3.19%, against 0.75% and 3.19% before the floor moved.

Laws read at one frequency
   Reading every admittance at 2 MHz put Q at FC 0 4.7% above the transistors (2.093 against 1.999),
   although f_c agreed within 0.9%. The real part of the output admittance falls through zero between
   1 and 4 MHz, so at 0.58 MHz the outputs damp more than they do at 2 MHz. Each tail current is now
   read at the f_c that its G gives (2 MHz times G over the G of the 2 MHz code), and Q at FC 0 agrees
   within 0.3%.

V_L from the whole DC curve
   A tanh fitted over the whole DC transfer gave HD3 of -59.8 dBc at 100 mVpp and Q setting 1,
   against -68.6 dBc on the transistors. The fold's current sources limit the ``ota`` abruptly at
   about 0.27 I_T, and a tanh that follows that limit has too much curvature near zero. The fit now
   holds the curve's own slope at its zero crossing and stops at 90% of its largest current, which
   puts V_L at the gate near 126 mV at 13 uA, against about 70 mV before, and HD3 at -68.2 dBc. Above
   about 0.6 Vpp the model then compresses less than the transistors, because its tanh saturates at
   G V_L, which is above the real limit.

The DC sweep gives V_L and V_os at the gate, since the pseudo-resistors return each gate to the DC of
``inp``. In band the gate sees a = G / G_dc of an instance's input, so each instance's V_L and V_os are
those at the gate over its own a. At tt and the 2 MHz code on the schematic OTA, a is 0.386 for ``xg2``
and ``xg1``, 0.260 for ``xgin`` and 0.197 for ``xgq``, which is 0.674 and 0.511 of the integrators'
against unit ratios of 2/3 and 1/2. The ``inp`` segment carries the pseudo-resistors and passes about
4% more per unit than the others.

OTA block refused after the coupler split
   After the coupler was split into segments, the ``ota`` block deck still instantiated the cell with
   eight ports, so ngspice stopped with "incomplete or empty netlist" and the model bench gave no
   figure. The block deck now drives each C1 segment alone with the others at vcm, which in AC is the
   same ground as ``vss``, and the fit sums the segments that each instance of ``ip/zarqbp.spice``
   ties to its input. The bench stops when the netlist's ``ota`` has other ports, or when a segment
   sits on anything but its instance's input or ``vss``.

Coupler shelf, gain pins and more code points
   The model applied the in-band G at DC, but the coupler passes the whole input to the gate below its
   corner and a of it above, so the model's DC offset at ``bp`` and ``lp`` was about 2.8 times the
   transistors'. Each instance's gate now follows its input below the coupler corner and sees a above
   it, with the corner and a fitted from a sweep that starts at 1 uHz in the ``ota`` block runs. With
   no mismatch the section's DC offset is microvolts, so ``make model`` shifts one gate at a time by
   5 mV in both the model and the transistor section, at FC 0 and the top code; the model notes give
   the result. The gain pins ``gainp`` and ``gainn`` are ports of the model, and their segment counts
   in the input transconductor's G. The model bench now compares the model with the transistors at
   FC 0, the 2 MHz code and the top code, each at both Q settings, and holds the largest Q error to 3%
   (``model_q_over_codes``). In the sign-off run at 72485d5 the largest is 1.74% (sf_cold), where the
   model was 2.8% low at FC 0 and fs_hot before the shelf. The gate shifts took a seventh of the bench
   and no row reads them, so they run only in ``make model``, through the bench ``model_notes``.

Cascade in the model
   Two model sections wired as ``ip/zarqbp4.spice`` (gain pins on the inputs, the mid load) run beside
   the transistor cascade at the design codes in the same bench, so the fit serves both. In the
   sign-off run at 72485d5 the model's centre is 0.08% and its bandwidth 0.45% from the transistors'
   at tt.

