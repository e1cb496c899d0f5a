Design failures
===============

Each entry is a failure met while the first lane was built, with its cause and the fix taken.

Channel
-------

First ladder too lossy
   The first values (7 ohm/mm, 0.2 pF/mm) gave 4.97 dB at 8 GHz. A trace of a few hundred ohm/cm over 3 mm already
   loses more than 2.5 dB at DC between 50 ohm ports. The trace was set to 3.5 ohm/mm and 0.125 pF/mm, which gives
   2.55 dB. The line is RC-like only below about 1.4 GHz, where R equals omega L.

AC measure read the real part
   ``.meas ac find v(victim_out)`` printed 3.8e-3 instead of 0.37, because ``v()`` in an AC measure returns the real
   part. The measure uses ``vm()`` with an explicit ``.save v(victim_out)``, since ngspice 45 builds no save list from
   ``vm()`` in a batch measure.

Incomplete mutual coupling
   With K elements only between the victim and each neighbour, ngspice warned of an incomplete coupling set in every
   section. The outer pair was given K = 0.09 (0.3 squared).

Transmitter
-----------

Measure thresholds from other measures
   ``benches/tx.sp`` aborted with "Cannot compute substitute", because a trig or targ ``val=`` cannot use an earlier
   measure's result. Edge rates are measured between the fixed levels 0.28 V and 0.42 V.
