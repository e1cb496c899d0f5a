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
     - return_loss from the rx_ac bench at every corner and rscale 0.8, 1.0 and 1.2. The wake bench prints the
       receive supply current in standby and active.
   * - DR-3
     - The return-loss budget used 200 fF, but the pad load follows cscale. At ss, 60 ohm and 230 fF give 10.09 dB.
     - serious
     - R_in centred near 45 ohm (36 to 54 over the spread), C_in at most 45 fF with the active-bias drain.
     - The frontend bench prints R_in at every corner and rscale (row frontend_r_in, open at ss and ff), and the rx_ac
       bench gives return_loss (10.9 dB or more).
   * - DR-4
     - After a code change the pipeline still holds about 5 words taken at the old code, so a 64-sample decision is
       mostly stale and a search ends about 27 mV off.
     - serious
     - 8 words are discarded after every code change, bias-on and clock start. The model carries the real latency.
     - Logic bench case ``test_trip_between_codes``: every slicer of the group with its trip point at 39.5 ends on
       39 or 40 (with one discarded word it ends on 48). The offset bench runs the same search on measured trip
       points of 30 seeds and ends within 3.7 mV of the trip at the pad at tt, ss and ff.
   * - DR-5
     - A 6-step binary search always ends on time, so an unreachable offset ends at code 63 unflagged. A sweep with
       no error-free code centres on an empty run.
     - serious
     - Bracket check at the end of every search, and a minimum error-free run of 8 codes.
     - Logic bench cases ``test_trim_out_of_range`` and ``test_clock_trim_out_of_range`` (logic_unreachable_trim)
       and ``test_no_eye_in_sweep``.
   * - DR-6
     - A 127 ps range at tt becomes 70 to 81 ps at ff, too short to hold a whole eye (1 UI plus the eye width).
     - serious
     - rx_deskew sized for at least 127 ps at ff (two UI plus two steps, see R2-4 below), step at most 4 ps at ss.
       The sweep accepts only a run with errors at both ends.
     - ``benches/deskew.py`` prints the delay at every code, the largest step and the range. The logic bench cases
       ``test_phase_sweep_tt``, ``_ss`` and ``_ff`` sweep the skew over 1 UI at each corner's line and check each
       lane's code against the centre of the eye that the sweep's rule takes on the model.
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
     - ``netlist/clock_serializer.sp`` in the lane. The wake bench stops and restarts the clock lane at 16 phases
       from a settled bias and counts cycles to the receive dividers (row wake_clock_edges). rx_deskew's loads sit
       behind transmission gates, so the first pulses after a restart pass the line at ss.
   * - DR-11
     - In idle the clock driver drove low into a TIA at standby bias, and wake started from an unmeasured state.
     - moderate
     - Every driver has oe, rx_clk2cmos holds its output low in standby, and wake settles with the clock low.
     - The wake bench settles the front end from that state and replays wake with the measured settling (rows wake
       and wake_retrains).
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
     - The hold port is in the cell. The logic bench case ``test_idle_and_wake`` checks the order of hold, drivers
       and standby and judges wake on known, aligned words. The wake bench checks that the spine stays low through
       standby and wake while hold is asserted.
   * - R2-2
     - Two lanes that settle one UI apart deliver words one word clock apart, and each lane's own checks pass.
     - serious
     - The marker identifies the word, and each lane's FIFO read offset is set from it.
     - Logic bench case ``test_mixed_slips``: slips 0 and 15 in one group, whole group words checked.
   * - R2-3
     - With noise, the out-of-range check measures the final code and its neighbour again and can find them alike
       for a threshold well inside the range.
     - serious
     - Out of range is flagged only when the search ends at code 0 or 63 and that end code still asks to go further.
     - Logic bench case ``test_threshold_on_a_code``: trip points exactly on codes 1, 20, 45 and 62, none flagged.
   * - R2-4
     - The deskew range at ff was sized with the ss eye width, so with a wider ff eye neither error-free run has
       errors at both ends.
     - serious
     - rx_deskew range at least 127 ps at ff (two UI plus two steps).
     - ``benches/deskew.py`` prints the range. The logic bench cases ``test_phase_sweep_tt``, ``_ss`` and ``_ff``
       sweep the starting phase over 1 UI at each corner's line.
   * - R2-5
     - The last words before idle stay in the demux, word register and FIFO when the clock stops, and reappear or
       are lost after wake.
     - serious
     - After the last data word, filler marked not valid is sent with the clock running until the pipeline is
       empty, then the clock stops at a word boundary.
     - Logic bench case ``test_idle_and_wake``: every accepted word is delivered once and in order across idle. The
       wake bench compares every receive word with the transmit word due at its place.

Review of the first lane
------------------------

The first lane was read and run again (the CI run, the ss lane, a tt lane with another mismatch seed and other
neighbour patterns, the same deck with inner nets saved and under KLU), and the revised plan was read once more.
DR-13 to DR-23 are the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-13
     - The even slicer output moves 12.6 to 20 ps after ck rises and rank 1's clock toggles 13.0 ps after ck
       rises, so rank 1 takes the old even bit with -0.5 to +7 ps of hold. A tt lane with seed 2 and other
       neighbour patterns made 2 errors in 139 bits while every sample lay 160 mV or more on the right side.
     - fatal
     - The even path is retimed by ``rx_retime``, a flip-flop on the falling edge of ck, so every receive interface
       samples in the middle of its input's valid window.
     - The capture bench's rows capture_setup and capture_hold (at least 15 ps at every corner over seeds 1 to
       10); ``make lane-seed2`` reruns the failing tt lane (2 errors before the retiming, 0 after).
   * - DR-14
     - The eye width was the span where the floating inner eye is open (0.807 UI at ss), not the width at the
       slicer's threshold (0.66 UI).
     - serious
     - Width and edge distances are taken at the zero of the differential S2D output. The height stays the inner
       opening at the best phase, and the margins above and below the threshold are printed.
     - ``tests/test_eye.py`` (off-centre threshold in both orders, wide-open eye); the lane's ``eye_width_ui``,
       ``margin_high_mv`` and ``margin_low_mv``.
   * - DR-15
     - The front end's output is set only through R_F, so R_in is 66 ohm at ss and the mid-level replica code runs
       from 33 to 63, which spends the trim range before mismatch.
     - serious
     - A DC point that holds over corner and rscale, open loop or as a held code. Open: a replica-bias loop in
       bias_gen that set the gate shift of every TIA and replica centred the replica code (29.2 to 37.4) but lost
       the forwarded clock at ss and left M1 near cut-off in a zero, so it was not kept (design failures, attempt 1).
       Attempt 2 added a clamp that keeps M1 on in a zero and a faster loop amplifier. It met the centre, M1 in a
       zero, return loss and the ss and tt model benches, but R_in stayed at 54 to 62 ohm at ss and 32 to 35 ohm at
       ff, because M1's gm a fin differs 1.8 times between those corners at any bias, so it was not kept either.
       Attempt 3, at block level only, met every front-end row at tt, ss and ff with a held 3-bit code for M1's
       size, but at ss no code holds from 0 to 105 C, and no measure was found for the sequencer to choose it.
       The register map and the training sequence keep an unused field and step for a held code.
     - Rows frontend_centre (met) and frontend_r_in (open in ``signoff/pending``) of the frontend bench at every
       corner and rscale, return_loss from the rx_ac bench, and the offset bench over 30 seeds at every corner.
   * - DR-16
     - The ff lane transient stops at 1.38 ns, and the eye measurement refused an eye open over most of the UI.
     - serious
     - The eye measurement folds over two UI and places the inner eye mid-slot, so a wide eye is measured. The
       stall came from ngspice restarting the OSDI devices from a failed Newton iterate after a failed 2 ps step, so
       every transient on the fast process takes a 1 ps maximum step, and a stalled deck elsewhere is rerun with
       one.
     - ``tests/test_eye.py`` (wide-open eye, sampled near either edge), ``tests/test_spice.py`` (retry), and
       prbs_bits and prbs_errors at ff.
   * - DR-17
     - The clock path is 470 ps longer than the data path at tt, and no budget counted its drift after training.
     - moderate
     - The model bench measures the clock-minus-data delay again at +10 C and at +1% supply, and the timing budget
       removes that drift.
     - The model bench prints ``drift_ps``.
   * - DR-18
     - ``make lane CORNER=ss`` printed every figure and exited 1 because no model_error_pct was printed.
     - moderate
     - The lane bench prints model_error_pct, and ``make lane`` exits 0 when the lane meets its rows and names the
       row that failed otherwise. The lane and block decks run under KLU, which gave the lane the same bits and
       eyes at tt, ss and ff for about 15% less CPU and lets the delay decks find their operating point at ss and ff.
     - ``make lane``; CI wall time and CPU seconds a bit in the README.
   * - DR-19
     - A continuous DC loop slow enough not to follow data cannot settle within any deck or within the wake budget.
     - fatal
     - No continuous loop is used. The front end keeps the open-loop operating point of its own cells.
     - The frontend and rx_ac benches at every corner and rscale; the wake bench's settling from standby; the lane
       and model benches at every corner.
   * - DR-20
     - A retiming latch transparent while ck is low closes on the edge that launches the next even decision.
     - serious
     - ``rx_retime`` is an edge-triggered flip-flop.
     - The capture bench at the largest overdrive at every corner.
   * - DR-21
     - If the model's words carried the demux, word register and FIFO latency and then entered overtia_rx_align,
       the register and FIFO would count twice.
     - serious
     - The model delivers demux words on each lane's word clock, delayed by the measured demux delay. The word
       register, bit slip and FIFO are the RTL's own.
     - ``tests/test_lanes.py``; the latency bench; the logic bench's trip point between codes 39 and 40.
   * - DR-22
     - In idle no line current flows, so a continuous loop would drift and need about 170 word clocks after wake.
     - serious
     - A held code survives idle with the others.
     - The wake bench prints the TIA and replica outputs at the first compared word against the trained state.
   * - DR-23
     - A 128-code deskew sweep through the whole clock lane, the model repeating it and a capture run on lane decks
       would take CI to about 93 minutes.
     - serious
     - The model measures its own few deskew codes, the capture bench drives the slicers from bench sources, and
       the offset bench runs the logic's search on measured trip points (DC sweeps and one ramp a seed, 400 to 545
       CPU s a corner for 30 seeds on a loaded machine). The deskew bench holds each of the 128 codes on rx_deskew
       and its lane loads, one run a thermometer group, and anchors the whole clock path at codes 0, 64 and 127.
     - The offset and deskew benches at every corner; CI wall time in the README.

Review of the logic, the model and the corners
----------------------------------------------

The landed project was run again on a fresh clone, the cells, the logic and the model were read, each corner's
slicer clock was measured from the lanes of the sign-off run, the logic was run on held-out cases, and the model's
eye and budgets were recomputed by an independent script. DR-24 to DR-35 are the findings on the project, and R3-1
to R3-3 the findings on the revised plan. DR-36 and R3-4, on energy over mismatch and the logic's flow, come with
the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-24
     - The model, lane and latency benches took block decks from one store of finished runs, so the model bench ran
       none of its own in the sign-off run.
     - serious
     - The store and its tests were removed. The latency bench runs only the decks its delays need.
     - The model and latency benches print ``blocks_cpu_s`` and the CPU time of every deck they ran.
   * - DR-25
     - rx_deskew's range at ff is 109.9 ps, below two UI and two steps, so at ff lane skews from 27.0 to 37.5 ps
       find no eye with errors at both ends.
     - fatal
     - rx_deskew was rebuilt with balanced transmission-gate loads and thermometer groups, 194.5, 294.6 and 135.5 ps
       of range at tt, ss and ff. Its first clock pulse after a rest was cut short by the spine, which now has two
       predrivers and 24 clk_buf and reaches both rails at ss (Design failures, Balanced deskew line behind a
       stronger spine).
     - Row deskew_range_sweep on the deskew bench at every corner. The logic bench cases ``test_phase_sweep_tt``,
       ``_ss`` and ``_ff`` sweep the skew over one UI at each corner's line from ``tests/cases/deskew_lines.toml``
       and train 32 of 32 skews at every corner.
   * - DR-26
     - A 20 mV even decision at ss leaves rx_retime about 16 ps at the lane's shortest ck high, and the capture
       bench drove 150 mV on a clean clock.
     - serious
     - The capture bench runs setup at 20 mV and hold at the largest overdrive on the clock extremes of its own
       clock-path run. rx_slicer's output precharge was widened to 2 fins, because 20 mV was left undecided after a
       34 ps ck low at ss.
     - Rows capture_setup and capture_hold at every corner, seeds 1 to 10.
   * - DR-27
     - ck's time-interval error in the lanes is 5.1, 11.9 and 3.4 ps peak to peak, and the budget removed nothing
       for it.
     - serious
     - The model bench measures the sampling edge against the data launches in a deck of both paths with the
       neighbours and serialisers running, and removes each peak on its side. Most of it is crosstalk from the clock
       trace's neighbours, which no cell of the receiver removes.
     - Model bench figures ``clock_jitter_early_ps`` and ``clock_jitter_late_ps``, lane bench
       ``lane_clock_jitter_early_ps`` and ``lane_clock_jitter_late_ps``; ``tests/test_jitter.py``.
   * - DR-28
     - The ck-to-ckb spacing error grows with code (1.4, 10.5 and 18.6 ps at codes 0, 64 and 127 at tt) while the
       budget read the duty term at code 64.
     - moderate
     - The budget takes the spacing error at its worst over the codes where the sweep can keep its first eye. The
       balanced rx_deskew of DR-25 passes both edges alike, so the error no longer grows with code.
     - Model bench; ``test_spacing_error_in_both_orders``.
   * - DR-29
     - ``make lane-seed2`` ran the model alone.
     - moderate
     - The target passes ``--lane``.
     - ``make lane-seed2``, recorded in the README (140 bits, 0 errors at tt).
   * - DR-30
     - The model's delay decks and the deskew bench left out rx_retime's clock gates, and some bench ports had no
       source impedance or capacitors without cscale.
     - moderate
     - rx_retime and the lane's wires are in the delay path; the demux deck's rb, the capture deck's slicer inputs
       and clocks are driven through resistors, and word-register loads scale with cscale. The deskew bench's
       cell runs carry the even rx_retime behind clk_split.
     - model_agreement; the decks as read.
   * - DR-31
     - The spec group spent about 20,000 CPU s, most in capture, lane and deskew.
     - serious
     - One delay deck over nine codes, shorter demux and segment windows, a capture deck of the capture path alone
       for seeds 2 to 10.
     - Bench CPU seconds and CI wall time in the README; pending item bench-cpu.
   * - DR-32
     - The sequencer kept the later widest run where the datasheet's rule takes the first run at least three
       quarters of the widest.
     - moderate
     - Each lane keeps four runs and takes the first at least three quarters of the widest.
     - Logic bench case ``test_unequal_eyes``; ``tests/test_logic_sweeps.py``.
   * - DR-33
     - The threshold sits at the driver's mid level, not the eye centre.
     - moderate
     - A data-eye centring step after the reference search, beyond the specification. Not built yet.
     - None yet.
   * - DR-34
     - The timing budget took each shift of the sampling point once from the whole width.
     - serious
     - Both margins are one-sided: half the width at the trained threshold, less each shift toward that side.
     - Model bench per-side terms; ``test_a_shifted_sampling_point_costs_the_side_it_moves_toward``. Row
       budget_timing is pending at ss.
   * - DR-35
     - The voltage budget removed half a step of residual and 14.07 times the noise from a one-sided margin, and
       the lane's eye was read at the S2D output's zero.
     - moderate
     - The ones side loses one step less seed 1's residual, the zeros side the residual, noise is 7.03 times the
       rms, and the lane reads its eye at each slicer's own trip point.
     - ``test_the_residual_splits_between_the_sides_and_leaves_the_margins``; model and lane benches.
   * - R3-1
     - The revised voltage margin removed the mid-level error again from a distance that already holds it.
     - serious
     - Each side is measured from the trained threshold with no separate mid-level term.
     - ``test_a_moved_threshold_moves_each_side_once_by_exactly_that_amount``.
   * - R3-2
     - The clock's deterministic jitter was multiplied by Q, and the random terms were added linearly.
     - serious
     - Jitter peaks are removed with no Q; Q applies to the root-sum-square of the random terms.
     - ``test_common_modulation_cancels_slowly_and_doubles_at_half_the_inverse_lag``,
       ``test_clock_jitter_peaks_stay_on_their_sides``.
   * - R3-3
     - Capture at the shortest ck high gives the odd path its best case.
     - serious
     - Capture runs at both clock extremes and at deskew codes 4 and 122, the lowest and highest the sweep can
       choose.
     - Rows capture_setup and capture_hold.

Review of the clock path, the wires and the flow
------------------------------------------------

The landed project was run again on a fresh clone, the cells were read with short ss decks, held-out lanes were
run, the timing budget was recomputed, the logic was trained at the slow and fast corners' steps, and the logic was
synthesised by module and taken through the stock flow to detailed routing. The findings on the logic and its flow
are listed here with R3-4 from the review before. DR-37 to DR-43, DR-46, DR-47, R4-1, R4-3 and R4-4, on the clock
path, the wires, the front end and the documents, come with those parts. S-1 and S-2 were found later, in runs of
the built lane.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R3-4
     - A clock left out of the SDC, a derate typed too small or a dropped hold margin only raises slack or drops
       paths, so no flow row can catch it.
     - serious
     - The flow bench fails unless the timer sees every clock of the architecture with its period and no unclocked
       or unconstrained endpoint, and it reads the derate back from the timer.
     - ``test_clock_missing_fails``, ``test_wrong_clock_fails``, ``test_unconstrained_or_unclocked_fails``,
       ``test_derate_twice_as_large_is_seen``; the planted slip ``flow_period_in_ns.patch``.
   * - DR-44
     - overtia_group mapped to 41,464 cells and about 49,400 placed instances (6,234 flops with a tied set pin and
       6,251 tie cells), too many to route inside the sign-off.
     - fatal
     - Reset only on registers whose next value depends on their own, one PRBS generator with a phase a lane, the
       sweep's lanes through one shared update, and select-and-complement registers in place of multiplexers.
     - The flow bench in ``signoff run`` prints the placed and routed instance counts and the six flow rows.
   * - DR-45
     - check_setup ran without -no_input_delay, and no report said which Liberty each corner loaded.
     - moderate
     - check_setup -no_input_delay -no_output_delay, and each corner's libraries printed and checked against the
       kit's slow and fast files, on the synthesised netlist before placement and on the routed design.
     - ``test_dropped_input_delay_fails``, ``test_dropped_output_delay_fails``, ``test_swapped_libraries_fail``,
       ``test_one_library_of_the_other_corner_fails``.
   * - R4-2
     - With reset only on control registers, the PRBS generator, FIFO pointers, gearbox phase and counters start
       unknown, and a generator at zero stays there.
     - serious
     - Every register whose next value depends on its own is reset; registers written from the data stream are not,
       and every output they reach is held at zero until its lane locks or a source is chosen.
     - Logic bench reset test (``test_reset_outputs``, row logic_reset).
   * - R4-5
     - A flow slip caught only by a slack row needs a second whole flow.
     - serious
     - The flow bench checks the synthesised netlist's clocks, port delays and libraries at both corners and stops
       at the first failure before placement.
     - The fourth [[fault]], ``flow_period_in_ns.patch``, caught before placement.
   * - R4-6
     - A serial chooser that keeps one run cannot apply DR-32's rule to runs of 16, 19 and 21 or 16, 19 and 24
       codes.
     - moderate
     - A second pass over the same codes, started at the earliest dropped candidate, in the lanes where the first
       pass cannot tell.
     - Logic bench cases ``test_runs_16_19_21`` and ``test_runs_16_19_24``, and ``test_unequal_eyes``.
   * - S-1
     - At ss with rscale 0.8, 30 of 90 reference searches over 30 seeds ran out of the trim range.
     - serious
     - Each replica copies a quarter of the transmitter at mid and the trace.
     - Rows offset_search_range and offset_trimmed_spread at rscale 0.8 to 1.2.
   * - S-2
     - With the code held, rx_deskew stepped 4.29 ps at ss (code 125 to 126), as bits 0 and 1 each loaded one edge
       polarity.
     - moderate
     - Every binary bit loads an odd and an even node.
     - Row deskew_step, each code held.
