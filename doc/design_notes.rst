Design notes
============

Each note is a failure met while the first cut was designed, with its cause and its fix. The runs
named are scratch decks at one corner unless the note says otherwise.

Bias and DACs
-------------

``vbn`` left floating
   The first ``bias`` put the reference diode on ``iref`` and left the ``vbn`` port unconnected
   inside the subcircuit, so every DAC unit saw 0 V. The diode now sits on ``vbn``, and an always-on
   nMOS switch joins ``iref`` to it. Its drop (up to 60 mV at ss and 85 C) moves only ``iref``.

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
   3 pF of gate on the unit node. L 4 and W 1.3 settle in 0.53 us at the worst corner.

Ringing that was not there
   The trapezoidal integrator made the replica tail currents ring by 5% between time points, which
   read as slow settling. Settling runs use ``method=gear``.

Base switch drop
   The minimum-width always-on switch of the ``dac_fc`` base dropped 78 mV at high ``vbt`` because of
   body effect. It is W 1 now, and the drop of up to 75 mV moves the current by less than 0.2%.
