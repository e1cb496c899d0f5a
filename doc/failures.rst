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

Receiver front end
------------------

M1 cut off in a zero
   The first rx_tia had M1's gate on the pad and fell from 6.55 mA to 0.20 mA in a zero at tt. M1's current swing
   is about 2.3 times the line current, and the zero-level pad (0.15 to 0.17 V) lies below the slvt threshold. The
   gate now sits about 90 mV above the pad through a 200 ohm resistor carrying 0.45 mA from pb, and the load is a
   PMOS current source. M1 keeps 2.2 mA (tt), 1.7 mA (ss) and 4.0 mA (ff) in a zero in ``benches/frontend.sp``.

R_in needed a gain near -2.5 with the gate at the pad
   At a gate voltage of 0.35 V the slvt gm/Id is about 8 /V, so 45 ohm needed an output resistance near 35 ohm.
   The level shift above raises vgs to about 0.43 V, and R_F of 125 ohm gives R_in of 44 ohm at tt.

Standby legs coupled into R_in
   R_in rose from 42 to 44.5 ohm between 10 MHz and 1 GHz, because out and in drove the standby-switched mirror
   gates through about 30 kohm pass gates. The pass gates were widened and nb and pb decoupled.

Slow wake
   TIA and replica outputs took 11 to 14 ns to settle after standby, because mirror gates held at the rails shared
   charge with nb and pb, and pb was the reference's own core node. Decoupling moved to the shared side and
   bias_gen drives nb and pb from their own diodes, and wake settles in 1.5 ns (TIA) at tt.

Start-up device left on
   The bias_gen start-up sensed a core node at 0.27 V, too low to overcome its weak pull-up, so it kept
   injecting current. It senses nb.

Reference current hardly set by its resistor
   With a strong-inversion core, channel-length modulation and not Rs set the loop (7% for a 40% change of Rs).
   The core is a low-density slvt pair (8 and 32 fins) with 2 kohm.

R_in out of range at ss (open)
   R_in is 66 ohm at ss against 36 to 54 ohm, and 69 ohm at ff with rscale 1.2. The mid-level pad voltage misses
   vdd/2 by an amount that changes with corner and rscale, and the resulting line current through R_F moves the
   TIA output about 2.5 times as far, out of the window where both M1 and the PMOS load saturate. No fix yet. A slow
   servo on the active-bias current that holds the output level is the first candidate. Return loss at 8 GHz is
   still 10.9 dB at ss in ``benches/frontend.sp``.

Replica trim centre moves with corner (open)
   The code that matches the TIA at mid is 33 at tt, 47 at ss and 30 at ff, and 63 at ss with rscale 0.8, so the
   trim range is used up before mismatch. The cause is the same as above, because the replica carries no line
   current. The servo would fix both, or the trim range must widen.

Replica step short of 3 mV
   One lvt fin gave 2.0 mV a code, pad-referred. The code legs use slvt fins, which give 2.6 to 2.8 mV.

Active bias no longer lifts the output
   Any lift of the TIA output above about 0.35 V put the PMOS load in triode at ss, so the active-bias sink only
   returns the level-shift current and the output sits near the pad level. rx_s2d uses a 96-fin slvt pair to work
   from that input level. This departs from the reference topology, in which I_B times R_F sets the output level.

Receiver clocking
-----------------

Deskew clock lost at ss
   A first rx_deskew with 32 stages lost the 8 GHz clock at code 63 at ss, with a 4.4 ps step, because each node
   carried too much load. It has 64 stages with at most two steps of load a node.

Deskew binary bits out of proportion
   Code 1 gave 3 ps at tt, because the wire load and switch resistance swamp the small binary capacitors. Every
   load is one unit cell, and the thermometer capacitors carry the wire loads that the others miss.

Deskew gate-capacitance loads
   With MOS gate capacitors the code-0 delay was 200 ps and the range 78 ps at tt, because the off-state
   capacitance is a large part of the on-state value. The loads are ideal capacitors switched by NMOS.

Deskew operating point
   Decks holding rx_deskew failed their operating point ("timestep too small"), because the switched capacitors
   float while their switch is off. Every such deck carries ``.option rshunt=1e9``. A DC path in the cell would
   remove the need.

Deskew first edges after a stop
   The first edge after a stop is up to 31 ps late at code 127 (tt), because resting capacitors charge to vdd
   while running ones only reach vdd minus a threshold. Benches measure the fourth edge, and the wake sequence must
   discard the first edges after the clock restarts.

Clock converter duty cycle
   rx_clk2cmos gave 34% duty at 50 mV input, because its mirror-load output centred below the inverter threshold.
   The tail and mirror were doubled and the first inverter's NMOS widened, giving 48% at tt and 44% at ss.

Slicer too slow at ss
   The StrongARM took 55 ps at ss with a 0.55 V common mode. The tail and input pair were doubled to 8 fins, and
   it resolves in 46 ps.

Lane
----

Clock reference search at the trip point
   The clock search deck failed its operating point (nan on every node) at codes near the trip point, because
   rx_clk2cmos is a gain chain of several thousand and sits in its linear region there. gmin and source stepping,
   gear integration and tighter tolerances did not help. The deck starts from a zero at the pad, moves the driver
   to mid in a short transient and reads the static output 0.8 ns later.

Receive dividers released while the clock starts
   With rb released at 0.6 ns the lane transient stalled ("timestep too small", node rb_rx), because the first,
   partly formed forwarded clock pulses drove the clk_div2 latches near metastability. rb is released at 1.1 ns,
   after the forwarded clock runs cleanly.

Lane transient aborts at ff (open)
   At ff the lane transient stops at 1.38 ns with "timestep too small, trouble with node rb_rx", 280 ps after the
   receive dividers leave reset. Driving rb_rx with no source resistance made the operating point fail instead.

Deskew code step settles slowly
   After a code step the sampling clock edge settles in about three periods at tt and still creeps about 1 ps a
   period seven periods later at ss, because the switched capacitors reach their periodic level over many cycles.
   The delay deck measures the last three of ten periods. Training must allow for this after every deskew code
   change.

Reference off the eye centre
   At tt the slicer input carries ones at +152 mV or more and zeros at -400 mV or less, so the reference set at the
   mid level lies about 124 mV from the centre of the inner eye. The TIA is not linear between its two levels
   (M1 at 10.1 mA in a one and 2.1 mA in a zero). The smaller side, not half the eye, is the voltage margin.

Lane CPU time
   The lane costs about 4.4 CPU seconds a simulated bit at tt and 5.2 at ss, four to five times the figure
   expected, because 1,942 BSIM-CMG devices cost about 25 ms a Newton iteration. The two rx_demux8 (378 devices
   each), tx_serializer (296) and rx_deskew (293) are the largest. No fix yet.

Gear integration tried for the ff stall
   With ``method=gear`` in every lane deck, the ff lane deck passed the 1.38 ns stall in a shortened run, but the tt
   lane deck then failed its operating point ("initial timepoint, trouble with node rb_rx"). Releasing rb_rx at
   0.85 ns or with a 60 ps edge left the ff stall at 1.38 ns, now named on node ck8, so the release time is not its
   cause. Trapezoidal integration is kept, and ff stays open.

Looser tolerance tried for the ff stall
   A shortened ff lane deck at ``reltol=2e-3`` ran past 1.38 ns, and so did ``trtol=1`` and a 1 ps maximum step,
   while ``abstol=1e-10`` with ``vntol=1e-5`` and ``xmu=0.4`` stalled at 1.38 ns and 1.07 ns. With
   ``reltol=2e-3`` in every deck of the lane bench, the ff delay deck stalled instead, at 0.46 ns on node stby.
   The stall moves with the step sequence, which points at a discontinuity in a device's evaluation rather than at
   the reset timing.

Clock delay measurement depends on the solver tolerance
   With ``reltol=2e-3`` in every deck, the ss clock delay measured by the delay deck came out at 646 ps instead of
   672 ps, so the bench chose deskew code 59 instead of 71. The sampling point then lay 5.5 ps outside the eye, and
   the ss lane made 8 errors in 136 bits. The slow settling of the deskew line after a code step is the likely
   cause. The delay deck keeps the default tolerance, and the sensitivity stays open for the deskew bench and the
   model, which must place the sampling point from these delays.

Lane deck alone at a looser tolerance (open)
   With ``reltol=2e-3`` in the lane deck only, the ff lane ran to the end and compared 140 PRBS7 bits with no error
   (codes 19, 22, 28, deskew 72), and tt gave the same figures as at the default. The bench still failed at ff,
   because the eye measurement found no bit start whose folded eye is closed at the slot boundary. The ff eye is
   open over nearly the whole UI, so no phase of the 64-point grid falls inside a crossing. The eye measurement must
   accept an eye whose boundary phases are open, or fold on a finer grid, before this tolerance can be taken.

Receive capture
---------------

Even decision raced the first demux rank
   The tt lane with mismatch seed 2 and neighbour seeds 1, 2 and 3 (``--neighbour-seed``) made 3, 2 and 2 errors
   in 139 bits, every one an even bit sent as 0 and read as 1, although the slicer-input eye was 592 mV high and
   0.91 UI wide. The even slicer output moves 12.5 ps (rising) to 20 ps (falling) after ck rises, and ck4b, the
   first rank's clock, toggles 13.4 and 15.4 ps after ck rises. The capture deck at tt with seed 2 and the even
   slicer wired straight to its rx_demux8 gave that rank 0.9 ps of setup and 4.5 ps of hold. The even output now
   passes through rx_retime, a flip-flop on the rising edge of ckb, which takes the decision about 49 ps after it
   settles and hands it on 12 ps after ck falls. With it the lane with seed 2 and neighbour seed 2 made no error in
   139 bits (eye 591 mV, 0.915 UI), and the capture bench gives at least 46.9 ps of setup and 64.9 ps of hold at
   tt, 32.8 and 57.2 ps at ss, and 49.6 and 62.5 ps at ff, at every interface over ten seeds and both overdrives.
   The pairing of even and odd bits in a word is unchanged.

Latch operating point slower than the transient
   The first capture deck spent 15 of its 27 CPU seconds in the operating point, because gmin stepping failed on
   the latches of the dividers and the demux and source stepping took over. A transient operating point stopped
   with "timestep too small". The capture decks ramp the supply from zero in 100 ps and start with ``uic``, which
   gave the same ck edges to 0.01 ps.

Clock not clean before 0.75 ns at ss
   The capture bench stopped at ss because the first ck edges after start-up came 153 ps apart. The clock leaves
   the deskew line cleanly only about 0.75 ns after the supply ramp at ss, so the dividers leave reset at 0.8 ns and
   the clock phase is taken from the last 0.5 ns of a 1.5 ns run.

Slicer clocks not half a period apart
   From a bench clock of 50% duty, ckb rises 70 ps after ck at tt, 80 ps at ss and 67 ps at ff, not 62.5 ps. A
   16 Gb/s stimulus centred on ck therefore put the odd samples about 20 ps off their bit centre at ss, inside the input
   edge. Each slicer now has its own source, whose bits are centred on that slicer's own clock edge.

Retiming flip-flop missed a falling even bit at ss
   The ss lane on the trained codes (40, 42, 42, deskew 23) read one even zero, the first after four ones, as a one,
   while that sample lay 300 mV below the threshold. With the inner nets saved, the even slicer output fell 26 ps
   after ck rose, but rx_retime's output stayed high, because its master, a clocked inverter with a 1-fin PMOS stack,
   did not write the falling input before ck fell 56 ps after it rose. The forwarded clock's high phase at the slicer
   runs from 53 to 72 ps in the lane, while the capture bench uses a clean 50% bench clock and measures the data
   window against the clock edge, not the flip-flop's own write time, so it did not see the race. The same deck at
   deskew code 71 made no error. The master's PMOS stack is now 2 fins, and the same ss deck then made no error in 138 bits, with the
   retimed output falling 73 ps after ck rose.

Link model
----------

Wide eyes refused by the fold
   The fold over one slot refused any eye open at the slot boundary, which also refused the correct bit start of
   the wide ff eye above. The eye is now folded over two UI centred on the slot, and the bit start is moved so that
   the inner eye's centre lies mid-slot, so an eye open over nearly the whole UI is measured. Its width is taken at
   the threshold around the sampling point.

Worst case of unequal edges
   A known-answer test on first-order edges of 10 ps (rise) and 20 ps (fall) missed the peak-distortion levels by
   up to 0.19 mV. The worst zero there is not the bit after a long run of ones, because a slow fall leaves a residue
   that an alternating history adds to. Worst cases are taken by a dynamic programme over the double-edge sum,
   checked against every pattern of the span, and the known-answer tests use edges of 6 and 12 ps, whose residue
   stays under 20 uV.

Pattern waveform slower than planned
   The first pattern_waveform took 0.3 to 0.5 ms for 16 lanes of 24 bits, most of it in ``np.interp``, which took
   0.4 ms on 5,900 scattered points. The interpolation is written out on one table of rise, fall and zero steps,
   kept for read-only responses, and a call now takes 0.2 to 0.3 ms on this shared machine.

Logic
-----

FIFO reset refused by Icarus
   Icarus 13 stopped with "syntax error" on ``'{default: '0}`` as the reset of the unpacked FIFO array in
   overtia_rx_align. The FIFO is a packed array of four words, reset with ``'0``.

Enum chosen by a conditional operator
   Icarus 13 asked for an explicit cast where a conditional operator chose between two enum values for the transmit
   source. The choice is written as an if statement.

Status field named like a step code
   The status field first called Step gave a constant StepReset, the same name as the enum value of step 0, and
   Verilator stopped on the duplicate declaration. The field is named CurrentStep.

Error count maximum overflowed
   With 32-bit error counts the legal maximum 4294967295 in the package overflowed a signed integer literal in
   slang. The counts are 24 bits wide and saturate at 16,777,215.

Logic bench at 15 s a simulated microsecond
   The first logic bench took about 15 CPU seconds a simulated microsecond, so one training of the group took
   140 s. Reading a wide output through cocotb built one Python object a bit, the PRBS generator and checker loops
   cost Icarus 5.7 s a microsecond for 16 lanes, and every word clock edge of every lane woke the simulator on its
   own. The bench reads the simulator's bit string of one vector holding every output the model needs, the PRBS
   recurrence is written as whole-vector steps (25 times faster), and word clock edges sit on a 125 ps grid so that
   lanes share wake-ups. A training now takes about 75 s.

Lane word clocks spread over a whole word
   With each lane's receive divider drawn to start on any of the eight ck edges, training failed in word alignment
   in three of five runs (lanes 4, 8 and 14), because the lanes' latencies spread over two words and the read
   offset covers one. The dividers of a group leave reset on the same forwarded clock edge, so the model gives the
   group one divider offset, and the case with the lane skews spread over one UI passes.

Lanes on different eyes after the sweep
   With the ss clock delays the sweep spans 5.2 UI and holds four to five eyes of nearly equal width, and noise
   decided which one each lane took. Training on the ss block simulations ended with deskew codes 22 to 116 and
   failed in word alignment, because the lanes' latencies spread over two words and the read offset covers one.
   The sweep now keeps the first run with errors at both ends and replaces it only when a later run is the widest
   so far and the kept run is narrower than three quarters of it, so every lane takes the same eye. The logic bench
   case with the ss delays on the tt figures checks that every lane samples within one UI of the earliest.

Model bench
-----------

An operating point for every replica code
   The first code sweep of the front end ran one operating point for each of the 64 codes, and every one fell
   back to gmin stepping, so a sweep took about 115 CPU s. The code is now one swept bench source decoded into
   bits, and a dc sweep starts each point from the last one (about 4 CPU s).

Noise analysis without a result
   ``.noise`` stopped with "noise simulation(s) aborted" and left no noise2 plot, because its input source had no
   ac value. The source named in the analysis carries ``ac 1``.

Delay deck at deskew code 64 from its operating point
   A delay deck that started at code 64 stopped at the first time point with "Timestep too small" (node stby).
   Every delay deck finds its operating point at code 0 and steps to its first code 20 ps later.

Demux deck as costly as the lane
   The first demux deck ran the whole receive lane behind the driver and channel and cost 230 CPU s. The demux
   delay needs only the lane from the slicers on, so the deck drives the slicer inputs and the splitter from bench
   sources and costs 116 CPU s at tt.

Clock skipping edges after the lone step at ss
   At ss the delay deck found the clock edges spread over 12 ps in its first window. After the lone high of the
   clock driver, the clock receiver skips or shifts edges for about 1.5 ns of the toggling, and for about 1.2 ns
   at tt it is still settling. The first code is now read 3 ns into the toggling.

Delay decks stalled at ff
   Both long delay decks stopped at ff with "Timestep too small" 0.54 ns into the run, while the drift decks
   (the same circuit at 10 C and at 1% more supply) ran. The same deck ran with gear integration (190 CPU s)
   and with a 1 ps step. A transient that stalls is now run once more with gear integration, and the bench
   prints how many decks needed it.

Clock comparator beyond the slicer ramp at ff
   The rx_clk2cmos output did not rise on the plus or minus 40 mV ramp at ff, because its seed-1 trip point
   there is 41.5 mV. Its ramp spans plus or minus 100 mV, which costs no resolution because it decides
   continuously.

Drift deck stalled at ff (open)
   In ``signoff sim signoff/overtia.toml model --corner ff`` the delay deck at 1% more supply (delay_high) stopped
   at 3.69 ns with "Timestep too small, trouble with node stby", with trapezoidal and with gear integration. Three
   more runs of the same deck stopped at the same time point: KLU with gear integration, 10 fF on stby, and stby
   driven through 1 ohm instead of 1 kohm. KLU with trapezoidal integration stopped earlier, at 0.54 ns. The node
   named is not the cause, and the stall belongs with the ff lane stall above. The ff budget rows stay open.

Planted circuit fault for the voltage budget (open)
   A planted circuit slip must drive budget_voltage below 0 with the model bench running to the end. Four were
   tried on copies of the tree, each with the model bench at tt or ss. The driver's mid mode wired to every slice
   stops the bench in the delay deck at tt, because the clock reference search ends near code 0 and the clock
   receiver never toggles. One slice moved up or down in mid mode stops it at tt in the slicer ramp (the seed-1 even
   slicer decides 1 at every step once the balanced S2D common mode reaches 0.595 V) and at ss in the delay deck.
   Half a slice up stops it at tt in the slicer ramp. rx_tia's drain capacitor typed 0.2 fF for 0.2 pF runs to the
   end at tt but only lowers the margin from 63.3 to 42.1 mV, and stops the bench at ss. The data and clock lanes
   share tx_driver, rx_tia, rx_replica and rx_s2d, so a slip in them moves the clock search as well, and a crash is no
   catch. The fault stays open in ``signoff/pending``. The even slicer's dependence on common mode is a finding of
   its own: at tt its trip point holds near +4 mV at 0.552 V but it decides 1 from -39 to +34 mV at 0.595 V.
