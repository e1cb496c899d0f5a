Design review
=============

The plan was reviewed before any circuit existed. Each finding below names its failing case, its severity, the fix
taken into the design, and the test or run that covers it. A run that does not exist yet is named as pending, and the
same item stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - A rail-to-rail 50 ohm driver sinks about 3.2 mA from the termination in a zero. With a 4 mA TIA, M1 cuts off
       and the lower half of the eye is lost.
     - fatal
     - M1 rest current at least twice the peak line current (6.5 mA at tt), R_F near R_in, gain moved to rx_s2d.
     - The lane bench prints ``tia_m1_one_ma`` and ``tia_m1_zero_ma`` at every corner it runs. The eye height row at
       ss is pending.
   * - DR-2
     - With only nb the TIA load is a resistor, so at ss M1 current falls to 1.3 to 2.0 mA and R_in rises to 72 to
       87 ohm. In standby the load raises M1 current instead of cutting it.
     - serious
     - PMOS current-source load mirrored from bias_gen through pb. stby cuts the load and the active bias together.
     - Return loss at every corner and rscale is pending with the rx_ac bench. Standby current is pending with the
       wake bench.
   * - DR-3
     - The return-loss budget used 200 fF, but the pad load follows cscale. At ss, 60 ohm and 230 fF give 10.09 dB.
     - serious
     - R_in centred near 45 ohm (36 to 54 over the spread), C_in at most 45 fF with the active-bias drain.
     - ``benches/frontend.sp`` prints R_in, C_in and return loss at one rscale. The return_loss row is pending with
       the rx_ac bench.
   * - DR-4
     - After a code change the pipeline still holds about 5 words taken at the old code, so a 64-sample decision is
       mostly stale and a search ends about 27 mV off.
     - serious
     - 8 words are discarded after every code change, bias-on and clock start. The model carries the real latency.
     - Pending with the logic bench (trip point between codes 39 and 40) and the offset bench.
   * - DR-5
     - A 6-step binary search always ends on time, so an unreachable offset ends at code 63 unflagged. A sweep with
       no error-free code centres on an empty run.
     - serious
     - Bracket check at the end of every search, and a minimum error-free run of 8 codes.
     - Pending with the logic bench (logic_unreachable_trim and the no-eye case).
   * - DR-6
     - A 127 ps range at tt becomes 70 to 81 ps at ff, too short to hold a whole eye (1 UI plus the eye width).
     - serious
     - rx_deskew sized for at least 127 ps at ff (two UI plus two steps, see R2-4 below), step at most 4 ps at ss.
       The sweep accepts only a run with errors at both ends.
     - ``benches/deskew.sp`` prints delays against code. The deskew rows and the straddling case of the logic bench
       are pending.
   * - DR-7
     - About 1,700 BSIM-CMG devices over 16 ns is estimated at 17 minutes a corner.
     - serious
     - The lane starts from its operating point with the codes loaded, sends 1 to 2 ns of preamble, stops after
       127 compared bits, lumps the other 15 lane loads on the spine and uses the fewest ladder sections that match
       S21 within 0.1 dB to 20 GHz.
     - The lane bench prints ``cpu_s_per_bit``. The CI wall time is in the README.
   * - DR-8
     - The clock path is about 110 ps longer than the data path, so a 10% error in a summed delay moves the sampling
       point by 17 ps.
     - serious
     - Absolute clock and data delays are measured on transistors, and the lane prints the distance from the
       sampling point to each eye edge.
     - The lane bench prints ``margin_left_ps`` and ``margin_right_ps`` and the delays behind the deskew code.
       model_agreement is pending.
   * - DR-9
     - delvtrand drawn in netlist order gives a device one value in a block deck and another in the lane deck.
     - moderate
     - One table per named seed, keyed by instance path, drawn from the seed and the path alone.
     - ``tests/test_mismatch.py`` and ``tests/test_lane_mismatch.py``.
   * - DR-10
     - A stop or restart entering the clock-lane mux from clk_word logic can straddle the 8 GHz latch window and
       shift every word by 2 bits.
     - moderate
     - The clock lane is a copy of the last two serialiser ranks, fed with a run or stop pattern.
     - ``netlist/clock_serializer.sp`` in the lane. The stepped stop and restart is pending with the wake bench.
   * - DR-11
     - In idle the clock driver drove low into a TIA at standby bias, and wake started from an unmeasured state.
     - moderate
     - Every driver has oe, rx_clk2cmos holds its output low in standby, and wake settles with the clock low.
     - Pending with the wake bench.
   * - DR-12
     - The driver lines sat below their own floor, so the energy was about 0.81 pJ/bit, not 0.62.
     - moderate
     - Energy re-totalled to 12.9 mW. The 0.6 pJ stretch is not expected from a class-A front end.
     - The lane bench prints each supply group's power and the energy per bit (energy row at tt).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - Between idle and wake the clock line carries no current and sits at the level that the clock replica was
       trimmed to, so rx_clk2cmos can toggle and each divider counts an extra cycle. A self-synchronising checker
       accepts the shifted words.
     - serious
     - rx_clk2cmos has a hold input, asserted before the drivers turn off and released only after they drive low
       and the receiver has settled. Wake is judged against known, aligned words.
     - The hold port is in the cell. The sequence and its check are pending with the logic and wake benches.
   * - R2-2
     - Two lanes that settle one UI apart deliver words one word clock apart, and each lane's own checks pass.
     - serious
     - The marker identifies the word, and each lane's FIFO read offset is set from it.
     - Pending with the logic bench (group words with slips 0 and 15 mixed).
   * - R2-3
     - With noise, the out-of-range check measures the final code and its neighbour again and can find them alike
       for a threshold well inside the range.
     - serious
     - Out of range is flagged only when the search ends at code 0 or 63 and that end code still asks to go further.
     - Pending with the logic bench.
   * - R2-4
     - The deskew range at ff was sized with the ss eye width, so with a wider ff eye neither error-free run has
       errors at both ends.
     - serious
     - rx_deskew range at least 127 ps at ff (two UI plus two steps).
     - ``benches/deskew.sp`` prints the range. The starting-phase sweep over 1 UI is pending with the logic bench.
   * - R2-5
     - The last words before idle stay in the demux, word register and FIFO when the clock stops, and reappear or
       are lost after wake.
     - serious
     - After the last data word, filler marked not valid is sent with the clock running until the pipeline is
       empty, then the clock stops at a word boundary.
     - Pending with the logic and wake benches.
