Design review
=============

The plan of the section was reviewed before any design work, by reading and hand calculation from the
SKY130 model cards, and one device check confirmed the first finding. Each finding below was fixed in
the plan or is covered by a run. A second reading of the plan added the case C1, which concerns the
fourth-order cascade. The first cut was then read as netlists and run at the
crossings of the specification's ranges and over 30 seeds, which gave the cases V1 to V5. The drawn OTA,
the model and the datasheet were read and run in turn, at eleven further conditions of the ranges and
at FC 0, 16 and 63 at both Q settings, which gave the cases W1 to W9 in the second table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - With the gates at the 0.8 V input DC, a standard ``pfet_01v8`` pair needs about 1.06 V of
       V_SG at tt and 1.12 V at ss and 0 C, so its common source would sit above a 1.7 V supply and
       every OTA would lose its transconductance.
     - serious
     - The input pair and the CMFB devices at 0.8 V are ``pfet_01v8_lvt`` (or nMOS with room), each
       pair in its own n-well on the common source. The tail is sized for about 0.1 V of V_dsat.
     - ``headroom`` prints ``tail_margin_mv`` at the top fc code and the top Q code, held by the project row
       ``tail_margin`` (50 mV or more) at every corner; ``tune`` at ss_cold
   * - R2
     - With Cw on ``vdd``, a 10 us supply ramp lifts every floating gate by 0.9 to 1.3 V and a
       high-ohmic pseudo-resistor takes seconds to bring it back, so every pair is off after power-up.
       A common-mode start-up check passes anyway, because the CMFB holds the output common mode.
     - serious
     - Cw returns to ``vss``. Start-up is timed on the 2 MHz tone at ``bp`` against a run of the same
       deck started from its operating point.
     - ``startup.settle_us`` at every corner
   * - R3
     - A diode pseudo-resistor of ``pfet_01v8`` is 1e14 to 1e19 ohm, so junction leakage and
       ngspice's gmin set the gate DC 0.3 to 0.5 V away from the input DC, and the coupler corner
       reads gmin.
     - serious
     - Two diode-connected ``pfet_01v8_lvt`` in series, wells on their own sources. One size cannot
       hold the planned window of 1e8 to 5e10 ohm, so the narrow device sets the corner at 85 C and a
       wide device from the middle node to the input carries the well and gmin.
     - ``coupler`` prints ``gate_dc_error_mv`` at every corner, held by the project row
       ``gate_dc_error`` (10 mV or less); ``coupler_corner`` at 85 C at every process corner
   * - R4
     - Leaving the pair's C_gg out of C_T gives a = 0.18 to 0.26 at FC 63, which puts f_c at FC 63 at
       2.8 to 4.05 MHz at ss, 85 C and high MIM.
     - serious
     - a = 0.35 is set at FC 63 with C_gg and wiring counted, the coupler load a(1-a)C_T enters C_A
       and C_B, and FC 63 aims at 6 MHz at typical.
     - ``tune`` at FC 0 and FC 63, rows ``fc_lowest_code`` and ``fc_highest_code``
   * - R5
     - A one-sided row can pass on a broken circuit: no peak at FC 0 with a dead integrator, a
       coupler corner set by gmin, no 0 dB crossing in a saturated CMFB, a dead filter after power-up.
     - serious
     - Every measurement refuses a missing feature: a peak and both -3 dB points inside the sweep, a
       falling phase zero at f_c, a 0 dB crossing, a coupler pole inside a sweep from 10 mHz, a tone
       that is steady at the end.
     - pytest cases under ``tests/`` for each missing feature
   * - R6
     - Power was counted at 2.7 I_T per OTA with one diode branch in ``dac_q``. A folded cascode with
       its CMFB and local bias draws 3.0 to 3.5 I_T, which gives 0.60 to 0.70 mW.
     - minor
     - The budget is 3.0 I_T per OTA, a = 0.35, so I_T is about 22 uA at the 4 MHz code. The cell
       needs I_T/4 of local bias (the DDA tails have their own reference) and draws 2.2 to 2.3 I_T in
       all.
     - ``power.mw`` at tt
   * - R7
     - The differential DC row takes the worst of 30 seeds, which cannot show a 4.5-sigma tail: an
       80 mV sigma passes 30 seeds with probability 0.69.
     - minor
     - ``make mc`` runs 300 seeds of ``offset``, and the sigma of the differential DC is held to
       44 mV (200 mV over 4.5).
     - ``make mc`` at tt at commit a9bf80b, every leaf extracted: sigma 6.73 mV at ``lp`` and FC 0,
       the worst node, and 22.5 mV worst of 300 seeds
   * - C1
     - The 2 pF external load is most of the ``bp`` capacitance C_A (2.6 pF a side). In a cascade
       the first section drives only the next section's couplers (about 0.16 pF), so its C_A falls to
       about 0.76 pF, f_c rises by 1.85, Q falls by as much, and its CMFB loops at ``bp`` see 3.4
       times less capacitance. Every bench supplies the 2 pF, so no row shows it. The typ, tune and
       cmfb benches with 0.16 pF loads at tt gave f_c 3.76 MHz and Q 1.07 at the 2 MHz code, 1.19 MHz
       at FC 0 and a margin of 47 degrees.
     - serious
     - The 2 pF to ``vss`` on each output is part of the filter and is stated so in the ports of the
       section. The cascade, when it is built, adds a ``cap_mim_m3_1`` per side that brings the first
       section's ``bp`` load to 2 pF, and its CMFB bench runs there.
     - ``bp4_cmfb`` (73.2 degrees at fs_hot, the least) and every ``bp4`` row, with the trim in place
   * - V1
     - The coupler corner was 22.1 kHz at fs, 85 C, 1.7 V (1.9 V alike) and MIM low, against at
       most 20 kHz. In this kit fs makes ``pfet_01v8_lvt`` about three times faster in weak
       inversion than ff, and the 0.42/1 corner device's V_T mismatch moved the corner by about a
       quarter per sigma on top.
     - serious
     - The corner device is 0.42/2.5. On the extracted OTA the corner at fs_hot is 6.36 kHz, and
       4.70 to 7.43 kHz over 30 seeds.
     - project corner ``fs_hot``, where every row runs; project row ``coupler_corner_mismatch``
       (30 seeds at fs_hot and 85 C); ``make crossings``; ``make mc`` at 85 C
   * - V2
     - Q at setting 2 was 2.33 at fs, 85 C, 1.7 V and MIM low (limit 2.3), and spanned 1.876 to
       2.141 over 30 seeds at tt. The MIM corner moves C_B fully but only a quarter of C_A, the
       ``dac_q`` devices were about 5 um2 (4.6% sigma of I_Tq over I_T), and the damping pair runs
       at about half the integrators' current density.
     - serious
     - The ``dac_q`` diode is four units of 2.6/8 and each switched unit is 2.68/8, fed by a copy
       of four tail fingers, which halves the spread of I_Tq over I_T (3.8% to 2.0%). k = 1.03
       centres Q over the corners and crossings. On the extracted OTA Q spans 1.894 to 2.128 over
       the six corners, 1.862 to 2.128 over the crossings, and 1.79 to 2.17 at 4.5 sigma of 300
       seeds at tt. The damping pair still runs at half the integrators' density, because all
       four OTAs are one drawn cell.
     - ``q_setting_2`` at every corner, project corners included; project row ``q_mismatch``
       (30 seeds at tt); ``make mc`` and ``make crossings``
   * - V3
     - The gate DC error was 15.1 mV at sf, 0 C and 1.7 V (project row at most 10 mV). The well of
       the corner device sat on the middle node, and its junction and ngspice's gmin returned
       through the return device, which is slowest at sf and 0 C.
     - moderate
     - Both pseudo-resistor devices of a side share one n-well on the driving net, so the middle
       node has no junction to ``vss``. The largest error is now 0.12 mV (ff_cold), with
       0.002 mV at sf_cold.
     - project corner ``sf_cold``, where the ``gate_dc_error`` row runs
   * - V4
     - ``bias`` joined ``iref`` to ``vbn`` through an always-on nMOS with no function, because the
       two were separate nets.
     - minor
     - The reference diode sits on ``iref`` and the device is gone.
     - none needed
   * - V5
     - HD3 against amplitude at tt, 2 MHz and Q setting 1 is -68.1, -57.4, -54.7, -40.7 and
       -33.6 dBc at 100, 200, 400, 600 and 800 mVpp. Nothing fails, but the curve belongs in the
       datasheet.
     - note
     - None in the circuit. The curve is a record too long for CI, so it is taken from the model.
     - ``make model`` runs the model and the transistors from 100 mVpp to 1.2 Vpp at tt, and the
       datasheet plots both

The figures in the fix column of the second table come from ``signoff run signoff/zarqbp.toml`` and
``signoff run signoff/ota.toml`` at commit 999767b, on the OTA as signoff extracts it, unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - W1
     - The OTA's LVS stood open under a ``tool:`` row, but the cause was the schematic: it held three
       ``diode_pd2nw`` junctions, which no layout draws as a device. Magic already extracts the
       n-well capacitance to ``vss``, so the wells were counted twice, and the junction leakage
       (about 1.5 pA on ``cs`` at 85 C) flowed into nets driven with microamps.
     - serious
     - The junctions are out of ``ip/ota.spice``. Every bench simulates signoff's own extraction, and
       the project's extraction step and its stand-in configuration are gone. The coupler bench at
       sf_cold and fs_hot gave the same figures before and after (6.3592 and 6.3593 kHz at fs_hot
       and 85 C, gate DC error 0.0020 and 0.0021 mV at sf_cold).
     - ``signoff run signoff/ota.toml``: LVS match and the layout fault caught
   * - W2
     - The pair's dummies were separate islands, so the end fingers, both of ``xinp``, sat on a
       diffusion edge. The kit's stress model gives them about half as much current again, worth
       about 3.4 mV at the gate, and the extraction passes no sa or sb, so no bench saw it.
     - moderate
     - The pair is one diffusion of 26 fingers with dummies on ``cs`` at both ends and two inside,
       in a pattern that reads the same backwards with the sides exchanged, so both sides see the
       same set of edge distances (listed in the design notes). A scratch deck with each finger's sa
       and sb gives no systematic offset at tt, against 3.1 to 3.5 mV for the old pattern.
     - the finger table in the design notes; ``gate_offset_sigma`` 3.14 mV over 30 seeds
   * - W3
     - Q at setting 2 was 2.35 at FC 0 at fs_hot on the transistors, and 4.5 sigma of 300 seeds
       took fs_hot and cold ff past both ends. The damping OTA ran at half the integrators' current
       density, so its G over I moved with the inversion level, and the coupler's lag, largest
       against a low f_c, raised Q at FC 0.
     - serious
     - The coupler is split into segments of 3, 1 and 2 units. The damping OTA takes three of the
       six C1 units and runs at I_T at Q code 6, so G_q = G/2 at the same current density at every
       fc code and corner. The corner device is 0.42/5, which halves the coupler corner at fs_hot.
       Q at setting 2 spans 1.917 to 2.139 at FC 14, 1.909 to 2.193 at FC 0 and 1.884 to 2.092 at
       FC 63 over the six corners, and 1.969 to 2.212 over 30 seeds at tt and fs_hot. Not mended: at
       4.5 sigma of the 300-seed sigma at tt (0.042) Q at fs_hot reaches about 2.33, which stands
       in ``signoff/pending``.
     - project rows ``q_lowest_code``, ``q_highest_code`` and ``q_mismatch`` at tt and fs_hot;
       ``make mc``
   * - W4
     - At Q setting 2 the gain expanded from 5.73 dB at 10 mVpp to 6.28 dB at 200 mVpp and HD3 at
       ``bp`` was -53.8 dBc at 100 mVpp, because the damping OTA at half current compressed first and
       ``bp`` carried twice the input.
     - serious
     - The damping OTA sees half the integrators' share of the input at their current density, so its
       linear range is twice theirs, and the input OTA takes four of six units, which sets the peak
       gain near 1.33 (3.2 dB at tt, 2.05 dB worst tone gain at ss_hot against the 0 dB limit of
       ``function``). HD3 at Q setting 2 is -62.6 dBc at tt and -57.0 dBc at ff_cold. Noise rose with
       the lower gain to 411 uVrms at tt and 494 uVrms at fs_hot.
     - project row ``hd3_q_setting_2`` (at most -55 dBc); ``make range``
   * - W5
     - The model applies the in-band G at DC, so its DC offset at ``bp`` and ``lp`` is about 2.8 times
       the transistors'.
     - moderate
     - Each gate follows its input below the coupler corner and sees a above it, fitted from block
       runs down to 1 uHz.
     - ``make model`` shifts each gate by 5 mV in the model and the transistors; the model notes
       give the result
   * - W6
     - The m4 lanes of ``gp`` and ``gn`` crossed every unit of the coupler array: 21.96 fF from gate to
       gate, 8.94 fF from ``gp`` to ``inn`` against 5.80 fF from ``gn`` to ``inp``, and a side
       mismatch of a of 1.96% at tt and 2.29% at fs_hot.
     - moderate
     - Each side's units fill their own half of the array, mirrored, with each gate lane over its own
       units and the n side's trunks right of the array. The extraction gives 0.94 fF from gate to
       gate and 0.02 and 0.03 fF to the other input, and the side mismatch is at most 0.008%.
     - project row ``divider_side_mismatch`` (at most 0.5%) in ``signoff/ota.toml``
   * - W7
     - The model was judged at the 2 MHz code only, and its Q was 2.8% low at FC 0 at fs_hot.
     - moderate
     - The model bench compares at FC 0, the 2 MHz code and the top code, each at both Q settings.
     - ``model_q_over_codes`` (3% at most; 1.74% at sf_cold in the sign-off run at 72485d5)
   * - W8
     - Stale text: the C_B comment, the ``dac_q`` unit width in the design notes, and the row V5,
       which said its miss was in ``signoff/pending``.
     - minor
     - Corrected.
     - none needed
   * - W9
     - The gate DC error at tt and 0 C was 0.764 mV, a common-mode shift six times the worst at the
       project's corners and far under its 10 mV row.
     - note
     - None needed, since tt at 0 C is not among the project's corners.
     - none

The segmented coupler and the redrawn OTA were then read and run over every fc code and every Q code,
at six conditions off the corner grid, through a supply ramp at FC 39 to 63, a two-tone test and a
transmit burst, which gave the cases X1 to X9. The figures in the fix column come from ``signoff run
signoff/zarqbp.toml`` at commit af32e16 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - X1
     - After the supply ramp with the input already at 0.8 V, the rising common source lifts the input
       OTA's floating gates through C_gs. At sf_cold they end about 220 mV above ``inp`` and ``inn``,
       the tail is in triode, and at FC 63 the 2 MHz tone stays 1.55 dB low for the whole run. The
       ``startup`` bench runs only at the 2 MHz code, and ``tail_margin`` and ``gate_dc_error`` come
       from operating points, where every gate equals its input.
     - serious
     - In the power-down and blanking issue: a power-down pin and holds that set every gate to its DC
       at wake-up and at power-on.
     - not built yet
   * - X2
     - Q setting 1 sat on the top Q code, which gave Q 1.073 at fs_hot, 1.039 at ff_cold and 1.181 at
       the top fc code at fs_hot, so no code reached Q 1 there.
     - serious
     - A damping tail of 2.83 I_T at the top code left 32 mV of tail margin at sf_cold, so ``q4`` and
       ``damping_select`` put the damping OTA's other three C1 units on ``bp``, which doubles G_q at
       the same current. Q setting 1 is Q code 22, all six units at I_T, and reads 0.950 to 1.056 over
       the six corners. Q at the top Q code (31) is at most 0.611 at FC 0, the 2 MHz code and the top
       fc code.
     - project rows ``q_top_code`` (at most 0.95) and ``q_setting_1`` (0.85 to 1.15); ``offset``
       and ``cmfb`` at the top Q code from ``benches/codes.spice``
   * - X3
     - The fc steps were I_u over I_u (5 + FC), 9.5% near 1 MHz, so a channel tuned there could miss
       its centre by 4.75%.
     - moderate
     - A range bit ``fc6`` above the 6-bit code. The fine range doubles the reference, so I_T is
       I_c (20 + code) / 2 there and I_c (43 + code) in the coarse range. The largest step in 1 to
       4 MHz is 3.62% (ff_cold), the smallest 0.70% (fs_hot), and I_T rises by at least 144 nA at
       every code over 30 seeds at six corners.
     - project rows ``fc_step_max`` (at most 4%), ``fc_step_min`` and ``fc_current_rise`` (the
       ``dac_fc`` bench); the fault of a missing bit-5 unit fails ``fc_step_min`` and
       ``fc_current_rise``
   * - X4
     - Two tones at 1.95 and 2.05 MHz at Q setting 2 give IM3 of -40.5 dBc at 50 mVpp a tone and
       -29.0 dBc at 100 mVpp, because the integrators' G falls with amplitude and moves f_c, while
       HD3 at 6 MHz falls outside the band.
     - serious
     - In the dynamic-range revision of the OTA.
     - not built yet
   * - X5
     - Noise over 1 to 4 MHz is 410.9 uVrms at tt and 494.5 uVrms at fs_hot against the 500 uVrms
       stretch. The fold's sinks make two thirds of each OTA's noise.
     - moderate
     - In the dynamic-range revision of the OTA.
     - ``noise`` at every corner (409.4 uVrms at tt, 492.8 at fs_hot in this run)
   * - X6
     - Q at setting 2 is 2.11 to 2.16 at every MIM-low condition whatever the process, because C_A is
       mostly the ideal 2 pF load and C_B is all MIM, and the 4.5-sigma estimate named only fs_hot.
     - moderate
     - The estimate in ``signoff/pending`` now names the condition of the highest Q over the corners
       and ``make crossings``.
     - ``q_mismatch`` at tt and fs_hot; ``make mc``; ``make crossings``
   * - X7
     - After an 8-cycle 2.8 Vpp differential burst the input OTA's gates take 58 and 69 mV of charge
       at fs_hot through the fast pseudo-resistors, and the probe takes 10.5 us to come within
       0.1 dB.
     - moderate
     - In the power-down and blanking issue: a blanking input that holds the input OTA's gates.
     - not built yet
   * - X8
     - Stale text: the figures of R7, the note that no code needs under 1.7 uA (the damping tail
       carried 0.85 uA at FC 0 and Q code 0, under the model's 1 uA fit floor), and a ``dac_q`` base
       switch of W 0.5 for two units that dropped 102 mV.
     - minor
     - R7 carries the figures of the latest ``make mc``. The least damping tail is now 2/8 of 4.2 uA,
       1.07 uA at tt, and the fit stops if it falls outside the swept currents. The base switch is
       W 1, as wide as bit 1's.
     - the model bench's fit
   * - X9
     - Q code 0 gives 4.66 times the Q of code 6 and 16.5 dB of peak gain from the integrators'
       excess phase, and each side's C1 centroid sits 11 um from its Cw.
     - note
     - None needed. Q code 0 keeps its damping tail of I_T/4, and ``doc/model.md`` gives the peak
       gain at every Q code.
     - ``make model`` sweeps every Q code

The bias, both DACs, ``damping_select`` and C_B were then drawn, each signed off alone, and the section
run with every leaf extracted, which gave the cases L1 to L6. Their figures come from scratch runs at
one corner and from ``make check`` runs of the work in progress; the design notes give each in full.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - L1
     - The tail headroom and the model's damping tail were read on DAC devices by name, which
       extraction renames, so both benches would stop once the DACs were drawn.
     - serious
     - Probe devices of the tail's size in the decks, at each diode's V_SG and V_SD, held by a
       follower so that they load nothing; the headroom has a bench of its own.
     - ``headroom.tail_margin_mv`` (78.45 mV at sf_cold on the schematic leaves both ways)
   * - L2
     - At fs_hot and 1 uA the ``ota``'s forward admittance passes -90 degrees at 20 MHz, the top of
       the model's sweep, and the model bench stopped on the sign of its real part.
     - moderate
     - The sum over the segments is held positive up to 10 MHz, above every f_c at which the fit reads
       it, and each segment at the lowest frequency.
     - the model bench at every corner
   * - L3
     - The extracted ``cb`` adds about 47 fF a side, which lowers f_c at the 2 MHz code by about 0.9%.
     - minor
     - None needed: ``function_typical`` still holds at tt.
     - ``typ.fc_mhz``
   * - L4
     - The ``dac_q`` tail ratio at Q setting 2 has a sigma of about 2.3% over 30 seeds, so its 5% row
       holds on the extracted cell's draw (0.9513 worst) and missed on the schematic's (0.920).
     - moderate
     - None yet: the spread is the one under ``q_spread`` in ``signoff/pending``.
     - ``q_tail_ratio`` in ``signoff/dac_q.toml``
   * - L5
     - ``damping_select`` reaches 3.26 kohm at 1.0 V and ss_cold, 12% under its 3.7 kohm row.
     - minor
     - None needed at the drawn width; the comment in ``ip/damping_select.spice`` gives the figure.
     - ``damping_select_ron`` in ``signoff/damping_select.toml``
   * - L6
     - With the cells' runs added, ``make check`` took over ten minutes on 8 cores, with the section's
       spec busy on every core.
     - moderate
     - Coarser time steps in ``tone``, ``hd3`` and ``startup`` (HD3 within 0.03 dB), the model's DC
       sweep at nine tail currents, the headroom split from ``offset``, and the cells' runs and
       pytest beside the section's.
     - ``.ci/run`` on a clean clone

The fourth-order cascade ``zarqbp4`` was then built and run at the six corners with every leaf
extracted, which gave the cases K1 to K6. Their figures come from scratch runs at one corner and from
the sign-off run of ``signoff/zarqbp.toml`` at 72485d5; the design notes give each in full.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - K1
     - Two sections of peak gain 4/3 at Q setting 2 give the cascade about -1.6 dB in its passband,
       under the 0 dB it must keep.
     - serious
     - The section's pins ``gainp`` and ``gainn`` take the input OTA's last two C1 units. Tied to the
       inputs they give a peak gain of 2 with f_c and Q unchanged; both sections of the cascade do so.
     - ``bp4_gain`` (5.48 to 7.64 dB)
   * - K2
     - One 10 uA into both sections' ``iref`` pins would halve every unit current, and one section's
       range bit would move the other's f_c, because the fine range adds diodes to the node.
     - serious
     - A mirror in the cascade gives each section its own copy from one pMOS diode and two equal
       outputs.
     - ``bp4_centre``, ``bp4_deviation``
   * - K3
     - FC 0 gave 0.831 MHz at ff_cold, so the cascade's lowest centre was 1.08 MHz against 1.0 MHz.
     - moderate
     - The ``dac_fc`` base went from 20 to 17 units and the coarse base from 23 to 24.
     - ``bp4_lowest_centre`` (0.959 MHz at ff_cold), ``fc_step_max``, ``fc_current_rise``
   * - K4
     - With the lower floor the least damping tail fell to 0.91 uA, under the model's sweep, and the
       model bench stopped with no figure.
     - moderate
     - The sweep starts at 0.8 uA.
     - the model bench at every corner
   * - K5
     - With the cascade, ``signoff run signoff/zarqbp.toml`` took 11 min 19 s on 8 cores, and its
       layout fault ran the model bench at six corners on two jobs.
     - moderate
     - The gate shifts went to ``make model``, and the run gets one job more than the machine's
       cores, so each of the three faults gets three. Not enough: ``.ci/run`` on a clean clone of
       a5e1558 took 17 min 11 s on a host running 1.5 times slower than earlier that day, about
       11.5 min at the earlier speed, against 10 min.
     - ``.ci/run`` on a clean clone; ``ci_time`` in ``signoff/pending``
   * - K6
     - With one side of the first section's load left off, the deviation from the Butterworth passes
       1 dB at ff_cold only.
     - minor
     - The fault is aimed at ``bp4_attenuation``, which falls to 22.8 to 23.9 dB at every corner.
     - the fault ``cascade_load_missing``

