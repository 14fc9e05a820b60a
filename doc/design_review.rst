Design review
=============

The plan of the section was reviewed before any design work, by reading and hand calculation from the
SKY130 model cards, and one device check confirmed the first finding. Each finding below was fixed in
the plan or is covered by a run. A second reading of the plan added the case C1, which concerns the
fourth-order cascade that is not built yet. The first cut was then read as netlists and run at the
crossings of the specification's ranges and over 30 seeds, which gave the cases V1 to V5.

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
     - ``offset`` prints ``tail_margin_mv`` at FC 63 and Q code 15, held by the project row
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
     - ``make mc`` at tt: sigma 5.3 mV at ``lp`` and FC 0, the worst node, and 18.8 mV worst of
       300 seeds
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
     - not built yet: the project row ``cascade_load`` in ``signoff/pending``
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
