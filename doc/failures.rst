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
   measure's result. The deck measures in a ``.control`` section, where ``$&`` substitution carries the measured
   levels, so the edges are taken between 20 and 80% of each corner's own swing.

Block decks too slow for CI
   As signoff decks, ``benches/tx.sp`` took 231 CPU s at tt with a 0.25 ps maximum step and ``benches/demux.sp``
   160 CPU s over 8.6 ns, against 1 CPU minute a corner. About 490 BSIM-CMG devices cost 4.6 ms a Newton iteration
   in the demux deck. The transmitter deck runs at a 2 ps maximum step (edges within 0.2 ps of a 0.5 ps step at
   ss), and the demux deck checks three words instead of six, so both take 35 to 52 CPU s a corner on a loaded
   machine.

Pad check passed a silent pad
   With the pad held still, the transmitter deck's bit check printed ``pad_bit_errors = 0``, because the failed
   first-edge measure left its sample times unset and the loop compared nothing. A failed measure keeps the value
   set before it, so the deck sets the first edge to 0 beforehand and counts all 32 bits wrong when it stays there.
   The demux deck treats missing ck1 edges the same way.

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

R_in out of range at ss and ff (open)
   R_in is 62.6 to 66.4 ohm at ss over rscale 0.8 to 1.2 and 65.5 ohm at ff with rscale 1.2, against 36 to 54 ohm
   (``signoff sim signoff/overtia.toml frontend``, schematic, tx_driver and 10.5 ohm as the source). Part of it is
   the mid-level line current below, and part is M1's gm/I, which falls with temperature at nearly the same current
   (3.5 /V at ss, 6.5 /V at ff, 20 uA a fin): with the line current removed in the attempt below, R_in was still 54
   to 62 ohm at ss and 32 to 35 ohm at ff, while ss at 0 C gave 45 to 48 ohm and ff at 105 C and 0.665 V 42 to 46
   ohm. The bias current would have to rise with temperature, and nb does not, because the nb output mirror of
   bias_gen leaves saturation at ss. Return loss is 10.9 dB or more at every corner and rscale
   (``benches/rx_ac.sp``). Attempt 2 below found the spread in M1's gm per fin, which peaks at 74 uS at ss and 133 uS
   at ff, so a current that rises with temperature does not close it. Attempt 3 below meets it at block level with a
   held code for M1's size.

Replica trim centre moved with corner and rscale
   The code that matched the TIA at mid ran from 17.4 to beyond 63 over the corners and rscale (``frontend`` bench,
   ideal 50 ohm source, schematic), against 24 to 40. The TIA's output at mid carries the line current that flows
   there through R_F, and the replica carried none, while its trim span is fixed. With the offset bench run at
   rscale 0.8, 1.0 and 1.2 (``signoff sim`` on commit f1806c6's circuits with the new rows), ss with rscale 0.8 put 30 of the 90 reference searches of seeds 1 to 30 (even, odd and
   clock) out of range, at 26.7 mV after the search and with the mismatch-free balance at code 61. At rscale 1.0 the
   searches ended inside the range, at codes up to 62. Each replica now takes a quarter of the mid-level line current
   from a copy of the transmitter at mid and the trace: one tx_driver slice device up and one down, each in series
   with the slice's 250 ohm and eight times the trace's 10.5 ohm. The copy is cut in standby. The frontend bench's
   source became tx_driver through 10.5 ohm for the same reason, which moved its level figures (M1 in a zero
   2.34 mA at tt with rscale 1.2, against 1.61 mA from the 50 ohm source). These circuits were tried first:

   - The copy alone left the centre at 39.4 to 45.9 at ss (a DC deck of rx_frontend with tx_driver and 10.5 ohm),
     because the code legs' lvt drain switches, at about 0.3 V of gate overdrive, put the legs in triode at ss, where
     they sank 0.68 of what the PMOS return gave at code 32.
   - Legs switched at the gate (a pass gate from nbs, the drain on the replica input) tracked the return, with the
     centre at 27.7 to 31.0, but the code sweeps of the DC decks stopped at tt and ff (timestep too small at
     bias_gen's nc) on a code step, also with 10 kohm between nbs and each pass gate.
   - slvt drain switches of four times their leg's fins gave 28.3 to 32.5, and the frontend bench ran at every
     corner, but in one DC deck of the offset bench (tt, rscale 1.2, seed 20) the sweep left its solution at codes 30
     and 31, and every later code read the data pad 19 mV low. The bench's check that each chain rises with the code
     stopped the run. slvt switches of twice the fins kept the solution there, but a DC deck at ff with rscale 1.2
     (seed 15) needed gmin stepping at 42 code steps and took 31 s, against 2 code steps with lvt switches of twice the
     fins and 2 steps and 4 s with the earlier front end.

   The kept legs have lvt drain switches of twice their fins, and the return keeps its 100 fins. The frontend bench
   reads the centre at 29.3 to 36.8 over tt, ss and ff at rscale 0.8 to 1.2, and 28.4 to 33.6 at the crossings ss at
   0 C and ff at 105 C and 0.665 V (``signoff sim``). The offset bench's figures are in the datasheet (Slicer
   offset).

Offset bench stops at ff with nominal and high resistors (open)
   At ff with rscale 1.0 and 1.2 the offset bench stops after its simulations, because the clock receiver's
   comparator never switches on the ramp of plus and minus 100 mV about the clock S2D's balanced common mode, which
   rises from 0.61 V at rscale 0.8 to 0.66 V at 1.0 and 0.69 V at 1.2 against the 0.735 V supply. The front end
   without the line copy stops the same way (seed 4 at rscale 1.0, seed 1 at 1.2). With the copy, seed 17's odd
   chain at rscale 1.2 also falls 0.75 mV at the code 31 to 32 carry, where the earlier front end rose 0.4 mV, and
   the bench's monotonic check stops on it first. Both runs stand in ``signoff/pending``.

Replica-bias loop for the DC point (attempt 1, not kept)
   bias_gen held a fortieth of the TIA with its input at vdd/2 and an amplifier that moved the gate-shift current of
   every TIA and replica (pb) until the copy's output sat at its input plus a lift. Each cell mirrored its load from
   nb, and the sink returned twice the shift current, so the output rested R_F times the shift current above the
   pad. The centre was 29.2 to 37.4 at tt, ss and ff with rscale 0.8, 1.0 and 1.2, the pad rested within 1 mV of
   vdd/2, and return loss was 12.2 dB or more. It was not kept, for three reasons. The ss model bench stopped in its
   delay deck at deskew code 80 with no clock edge, because ck at the slicer was high for only 33 to 37% of the
   period (38 to 42% with the kept cells), and rx_deskew drops narrow pulses at ss (Deskew swallows pulses after a
   restart). A tt lane run on these cells gave no result. With the pad centred, the line current of a zero through
   R_F lifted the output to within 60 mV of vdd at rscale 1.2, and M1 kept only 0.28 mA in a zero at ff and
   0.68 mA at tt (1.6 mA or more with the kept cells). Within the attempt, a one-stage amplifier on the copy's input
   left 13 mV at ss with rscale 0.8, a second stage added 6 to 12 mV of offset that moved with corner, a sink
   15 to 25% above the shift current put the TIA input 3 to 11 mV below the copy, R_g of 200 ohm needed 1.2 mA of
   shift at ss with rscale 0.8, and a load leg on pb ran away to 17 to 24 mA. The cells are to come back with a
   deskew line that passes narrow pulses and a load that keeps M1 on in a zero.

Replica-bias loop with a zero clamp (attempt 2, not kept)
   Attempt 1's cells came back with two changes. An NMOS diode of 128 slvt fins from the TIA output to the pad
   carries part of the line current of a zero once the drop across R_F passes about 0.3 V, so the PMOS load stays in
   saturation. It is off at mid, where the output rests one lift above the pad, and the centre did not move. The loop
   amplifier in bias_gen runs on a 200 uA tail instead of 20 uA, because pb took 19 to 29 ns to settle from power-up
   and the replica gap up to 10 ns after standby (3 to 6 ns and 1.4 to 2.6 ns now). Schematic, no mismatch,
   ``frontend`` and ``rx_ac`` benches at rscale 0.8, 1.0 and 1.2:

   ======  ================  ================  ==================  ================
   corner  R_in (ohm)        centre (codes)    M1 in a zero (mA)   return loss (dB)
   ======  ================  ================  ==================  ================
   tt      40.9, 42.1, 43.2  33.9, 31.6, 30.2  3.56, 2.34, 1.45    20.0, 21.3, 20.5
   ss      53.8, 58.4, 61.5  37.3, 36.3, 34.9  2.83, 2.43, 1.99    14.2, 13.3, 12.2
   ff      32.3, 33.4, 34.7  30.8, 29.6, 29.2  3.67, 2.10, 1.15    13.3, 14.1, 14.9
   ======  ================  ================  ==================  ================

   Two things had moved ck's duty cycle at ss. The clock code is trimmed at the TIA's mid level, and with the pad
   centred a zero moved the TIA output 181 mV and a one 139 mV (rscale 1.2), so the clock at the TIA output sat off
   centre against its threshold. With the clamp the two are 126 and 139 mV. The model bench's delay decks at
   ss also fail gmin and source stepping and start from a 2 ns transient operating point, which leaves nb (and
   with the loop, pb) far from its level while the duty cycle is taken. Run with a 30 ns transient operating point,
   the ss delay deck of seed 1 gives ck high for 54.8% and ckb for 46.9% with these cells, and 46.1% and 55.5% with
   the kept cells, which read 38.1% in the sign-off run. The model bench ran to the end at ss with budget_voltage
   95.0 mV and budget_timing 0.317 UI, and at tt with 167.0 mV and 0.545 UI (settling from standby 2.3 and 2.0 ns).
   The offset bench at ss gave 3.69 mV after the search, codes 29 to 40, with no search out of range (20 uA loop
   amplifier). A tt lane (codes 28, 30 and 30, deskew 28) compared 140 bits with no error, with an eye of 645.9 mV
   and 0.936 UI, 0.771 pJ/bit (0.700 with the kept cells) and 5.2% model agreement.

   It was not kept, because R_in stays out of range at ss and ff, and no bias current brings it in. M1's gm peaks at
   74 uS a fin at ss and 133 uS at ff over gate voltages of 0.30 to 0.55 V (one 400-fin slvt device at 0.38 V drain),
   so 1/gm alone is 34 ohm at ss and 19 ohm at ff. The copy holds the output level, and the current it leaves to M1
   falls from ff to ss. Widening bias_gen's PMOS mirrors threefold, so that more of the core current (which rises 1.4
   times from ff to ss) reaches nb, raised M1 from 6.7 to 7.3 mA at ss and R_in from 58 to 63 ohm, because the load,
   at 0.28 V of headroom, lost output resistance. Twice the load fins moved R_in by less than 1 ohm. With 600 fins in
   M1, R_in was 37 to 43 ohm at ss and 24 to 30 ohm at ff. The spread from ss with rscale 1.2 to ff with rscale 0.8
   stays near 1.8, against the 1.5 that 36 to 54 ohm allows, so the spread lies in the input device and not in its
   bias.

Held code for M1's size (attempt 3, block level, not landed)
   Attempt 2's cells came back with M1 split into an always-on part of 280 slvt fins and three switched segments of
   40, 80 and 160 fins, so a held 3-bit code sets 280 to 560 fins in 40-fin steps (a tenth of the old 400). A
   segment's gate joins M1's gate through a pass gate and is held at vss when cut, and its drain stays on the
   output. The replica's M1 (70 fins plus 10, 20 and 40) and the loop copy in bias_gen (7 fins plus 1, 2 and 4) take
   the same code, and the pad then rests within 1.0 mV of mid with 20 uA or less of line current. With the copy in
   bias_gen held at 10 fins, the pad rested 24 to 33 mV off mid with 0.49 to 0.66 mA of line current, the centre
   moved by 6 to 9 codes, R_in read 54.5 ohm at ss with code 7 and rscale 1.2, and M1 kept 0.91 mA in a zero at ff
   with code 0 and rscale 1.2. Because bias_gen is shared, the code is one for every lane on its bias, which suits a
   spread that follows the die's corner. Code 3 gives attempt 2's figures at tt within 0.1. Schematic, no mismatch,
   ``frontend`` and ``rx_ac`` benches with the code held by static sources, at rscale 0.8, 1.0 and 1.2:

   ======  ====  ================  ================  ==================  ================
   corner  code  R_in (ohm)        centre (codes)    M1 in a zero (mA)   return loss (dB)
   ======  ====  ================  ================  ==================  ================
   tt      1     50.9, 51.4, 52.0  33.9, 31.6, 30.2  3.95, 2.70, 1.77    16.6, 16.7, 15.3
   tt      2     45.2, 46.2, 47.1  34.0, 31.6, 30.2  3.74, 2.51, 1.60    19.9, 19.4, 16.6
   tt      3     40.9, 42.1, 43.1  33.9, 31.5, 30.2  3.55, 2.34, 1.45    20.0, 21.3, 17.2
   tt      4     37.5, 38.8, 40.0  33.9, 31.5, 30.2  3.39, 2.19, 1.32    16.9, 18.0, 17.3
   ss      5     45.5, 49.5, 52.4  37.3, 36.3, 34.8  2.55, 2.15, 1.71    18.1, 15.0, 12.4
   ss      6     42.5, 46.3, 49.1  37.3, 36.2, 34.8  2.44, 2.03, 1.60    20.3, 15.9, 12.8
   ss      7     39.9, 43.5, 46.2  37.2, 36.2, 34.8  2.34, 1.92, 1.50    19.0, 16.7, 12.9
   ff      0     44.4, 45.1, 46.4  30.8, 29.6, 29.1  4.24, 2.63, 1.61    21.7, 22.9, 19.2
   ff      1     39.3, 40.2, 41.6  30.8, 29.5, 29.2  4.02, 2.43, 1.43    18.4, 19.3, 20.1
   ff      2     35.4, 36.5, 37.8  30.8, 29.5, 29.2  3.84, 2.25, 1.28    15.3, 16.1, 17.1
   ======  ====  ================  ================  ==================  ================

   Every line of the table meets all four rows except ff with code 2, where rscale 0.8 reads 35.4 ohm. The codes
   beyond those listed miss R_in at some rscale (58.4 to 58.6 ohm at tt with code 0, 34.8 at tt with code 5, 56.5 at
   ss with code 4, 32.3 to 34.7 at ff with code 3). Codes 0 and 1 serve ff, 1 to 4 serve tt and 5 to 7 serve ss, so
   a code exists at every corner and rscale. Codes 0, 2, 4 and 6 alone (2 bits in 80-fin steps) would also cover
   every row, but the 3-bit code is needed for the choice below. One step moves R_in by 2.6 to 5.7 ohm. Within a
   corner rscale moves R_in by no more than 7 ohm, so the code follows the corner.

   Power is unchanged, since the PMOS load sets M1's current (10.72 mW at tt with rscale 1.0 for code 3 and a plain
   400-fin M1, 8.5 to 14.7 mW over every row above). The switches draw no static current. A cut segment costs return
   loss, not pad capacitance. Its drain loads the output and makes the input more inductive. At tt with code 3, the
   cut 160-fin segment gave 17.2 dB at rscale 1.2 against 20.2 dB for a plain 400-fin M1, and the input susceptance
   at 1 GHz moved by the equivalent of -46 fF (rscale 1.0). The worst return loss above is 12.4 dB (ss, code 5,
   rscale 1.2), against 12.2 dB in attempt 2.

   The sequencer can choose the code from the mid-level centre that the reference search already finds. The centre
   follows the corner and not the code (37.3 to 34.8 at ss, 33.9 to 30.2 at tt, 30.8 to 29.1 at ff). The tt and ff
   ranges overlap, and code 1 serves both, so one threshold does: code 6 above a centre of 34.35 and code 1 below it
   give R_in of 39.3 to 52.0 ohm in every case above, at the three corners only. The threshold lies 0.45 codes from
   the nearest corner on either side, while mismatch spreads the searches over several codes (29 to 40 in attempt
   2's offset bench at ss), so the sequencer would have to average the searches of many replicas, and this was not
   tried. The centre's shift for a 20 mV step of the source at mid (-2.6 to -4.4 codes) follows the corner and not
   R_in, so it cannot choose the code.

   A code held from a trim does not follow temperature, and the corners tie each process to one temperature, so the
   same benches ran with the temperature moved to 0 or 105 C at each corner's own supply. One code a process then
   spans both ends for tt and ff: code 3 at tt gives 38.5 to 40.6 ohm at 0 C, 40.9 to 43.1 at 25 C and 47.8 to 52.9
   at 105 C, and code 1 at ff gives 39.3 to 41.6 at 0 C and 50.6 to 54.0 at 105 C. At ss no code does. Code 5 gives
   38.2 to 41.1 ohm at 0 C but leaves M1 0.81 mA in a zero with rscale 1.2 (1.02 mA with code 3, which reads 53.8 to
   61.5 ohm at 105 C). Going from 0 to 105 C raises R_in of a held code by 7 to 16 ohm, two to four code steps (tt
   passes with codes 1 to 3 at 0 C and 3 to 6 at 105 C). The centre rises with temperature too (29.4 to 32.7 at tt
   and 0 C, 33.1 to 36.7 at tt and 105 C, 31.7 to 35.6 at ff and 105 C), so it sorts the process only at the three
   corners. At tt and 105 C with rscale 1.2 the rule above picks code 1 and R_in reads 64.3 ohm. The code must
   therefore be chosen for the process and not for the temperature at the trim, and a measure of the slvt NMOS that
   does not move with temperature or rscale is still to be found.

   No lane, model, offset or wake bench ran on these cells, supply and mismatch were not swept, and temperature only
   as above. The code adds three ports to rx_tia, rx_replica, bias_gen and rx_frontend, and a held register to the
   sequencer.

Return-loss sweep stopped short of 8 GHz
   The first ``benches/rx_ac.sp`` swept 40 points a decade from 10 MHz, and ngspice's last point was 7.55 GHz,
   so the worst case at 8 GHz was missed and ss with rscale 1.2 read 11.25 dB instead of 10.89 dB. A known-answer
   test (50 ohm beside the 150 fF pad) found it. The sweep is linear in 10 MHz steps and ends at 8 GHz.

Replica step short of 3 mV
   One lvt fin gave 2.0 mV a code, pad-referred. The code legs use slvt fins, which give 2.6 to 2.8 mV.

Active bias no longer lifts the output
   Any lift of the TIA output above about 0.35 V put the PMOS load in triode at ss, so the active-bias sink only
   returns the level-shift current and the output sits near the pad level. rx_s2d uses a 96-fin slvt pair to work
   from that input level. This departs from the reference topology, in which I_B times R_F sets the output level.

Front-end current over mismatch (attempt 1, not kept)
   Lanes at tt with mismatch seeds 3 and 4 drew 0.804 and 0.764 pJ/bit against seed 1's 0.705, because the front
   end took 10.17 and 9.55 mW against 8.64. At the operating point over seeds 1 to 10 (bias seeds bench,
   schematic) the front end drew 12.44 to 17.98 mA, 1.81 mA one sigma against 14.88 mA with no mismatch, and seed 1
   lay near the low end. A one-sigma offset in the bias_gen core's Mn1, Mp1 or Mp2 moved that current by 1.06 to
   1.32 mA, in Mn2, Mn4 or Mp4 by 0.30 to 0.38 mA, and in any device of rx_tia, rx_replica or rx_s2d by 21 uA or
   less. The core current is set by the 71 mV across Rs, to which an offset between the two sides of the loop adds
   directly, and Mn1's offset also reaches pb through the Mn4 mirror. Every core device now has four times its fins
   and Rs a quarter of its value, so the core carries four times the current at the same densities. Every bias
   voltage at the operating point is unchanged at each corner, and the spread fell to 13.55 to 16.65 mA (1.06 mA one
   sigma) for 0.21 mA more in bias_gen. The frontend and rx_ac benches, which hold no mismatch, read as before at
   tt, ss and ff. Seed 1 had drawn low, so the tt lane at seed 1 rose to 0.753 pJ/bit, and seed 1's timing margin
   fell from 0.2686 to 0.2534 UI at tt and from -0.0825 to -0.0959 UI at ss, at tt mostly through the clock
   jitter's early peak and at ss through the clock-minus-data drift (datasheet, Energy over mismatch). The voltage
   margin rose at both corners.
   In the sign-off run of commit e1b4f05 the capture bench stopped at ss, because its clock-path deck found no
   operating point: Newton, gmin and source stepping failed and the transient operating point stopped at "timestep
   too small" on node stby, with and without KLU and with a 1 ps step and gear integration. A copy of that deck
   with the earlier core's sizes found its operating point, and longer or finer transient operating points (5 ns
   at 1 ps, 3 ns at 0.5 ps) failed with the larger core as well. The cause inside the larger core's start-up was
   not found, so the earlier core is back, and the front end's spread over mismatch stays at 1.81 mA one sigma.

Core PMOS in more fins at the same current (attempt 2, not kept)
   Mp1, Mp2 and Mp3 at 48 fins on attempt 1's core left the spread at 1.08 mA one sigma, while the seed-free front
   end rose to 15.97 mA, because pc moved with the lower PMOS density. The PMOS offsets reach the loop as a ratio
   error whose weight grows toward weak inversion, so fins alone at the same current gain little.

Larger core ratio (attempt 3, not kept)
   Mn2 at eight times Mn1 and Rs at 750 ohm raise the voltage across Rs by half, but the seed-free front end fell to
   13.26 mA and the spread stayed near 7% of it (0.91 mA one sigma). The loop sits in moderate inversion, where a
   larger ratio buys less voltage across Rs than in weak inversion.

Eight times the core (attempt 4, not kept)
   Eight times the fins at eight times the current gave 0.86 mA one sigma, and 0.75 mA with Mn4 and Mp4 doubled as
   well, for 0.29 and 0.40 mA more than attempt 1. The worst of the ten seeds then implies 0.898 and 0.897 pJ/bit
   against attempt 1's 0.903 (each seed's operating-point energy carried onto the lane's 0.705 pJ/bit at seed 1 of
   the earlier core), so the extra 0.012 to 0.017 pJ/bit at every seed buys almost nothing at the worst one.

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
   float while their switch is off. Every such deck carried ``.option rshunt=1e9``. Each load now has a 1-fin PMOS
   to vdd gated like its switch, which holds it at vdd while it is off. At tt the 9-code delay deck then gave the same
   figures with and without the shunt (code 0 258.3 ps, range 219.4 ps, against 258.2 ps and 215.9 ps before).

Deskew sweep read edges in flight
   A sweep that stepped the code every few periods read the code-0 delay (344.7 ps at ss) for three edges after
   the step from code 7 to 8. The edges then in flight had passed the new thermometer loads before the step and
   reached the binary loads at the end of the line after it. The deskew bench flushes the line after every
   thermometer change and counts only edges that entered one period after it.

Deskew first edge through a new load
   The first falling edge through a thermometer group just switched in was 1.6 ps late at tt, and the first rising
   edge after bit 2 was switched in was 0.9 ps late, because the holder leaves an off load at vdd, above the level
   that the NMOS switch reaches while the clock runs. The deskew bench counts only the second and later edges of each
   direction after a change. Training discards words after every code change, so the lane does not see it. From
   rest the first falling edges at ss still moved by 2 ps over three periods, which made one step at the start of a
   run read 3.7 ps, so the first code of every run waits four periods.

Deskew swallows pulses after a restart
   At ss and code 127 the line dropped the first pulse or two after every rest in the wake bench (32 cycles sent,
   22 at ck, edge_errors 16), so the receive dividers would count fewer cycles than were sent. With NMOS switches a
   running load swings between 0 and about vdd minus the switch's threshold, but at rest the loads on the nodes that
   sit high charge to the full vdd, so the first edge that pulls those nodes low is slowed at each of them and the
   first pulses shrink to nothing along the line.

   Every load now sits behind a transmission gate, so it swings rail to rail and rests at the level that a running
   clock leaves it at. The larger half is a 4-fin nmos on the odd nodes, which rest high while the input rests low,
   and a 4-fin pmos on the even nodes, each with a 1-fin device of the other type (2 and 1 fins on the binary
   loads). The loads are 0.19 fF and 0.04 fF, 18 minimum inverters drive the complement code lines, the holders are
   kept, and the line's inverters have 3 fins instead of 2. Figures before and after follow (schematic, ss unless
   named).

   * Wake bench at code 127, settled bias: 22 and 32 of 32 cycles at ck, edge_errors 16 and 0. tt and ff count 34
     of 34 with the new line.
   * rx_deskew alone at code 127, bursts of 12 cycles of a clock 41 ps high: the first two or three pulses of each
     burst lost and the others passed 19 to 32 ps high, against every pulse passed 55.3 to 55.4 ps high with the
     first as wide as the others.
   * Deskew bench: largest step 3.32 and 2.49 ps, range 318.6 and 226.6 ps, code-0 delay 344.7 and 303.2 ps
     (rising output). At tt the largest step is 2.29 and 1.71 ps, the range 219.4 and 152.8 ps and the code-0 delay
     258.9 and 229.9 ps, and at ff 1.73 and 1.31 ps, 161.6 and 109.9 ps, and 207.9 and 186.8 ps.
   * Model bench at ss: budget_timing 0.052 and 0.421 UI, with ck high for 38.4 and 50.6% of the period at the
     slicer, and the delay deck found clock edges at every code. The earlier figure was read while the clock path
     was still settling in the delay deck's window, so not all of the gain is the line's.

   The stronger inverters took about a third off the range and steps. The line is no longer monotonic: at tt every
   step onto a multiple of 8 is -0.5 to -1.1 ps on the rising output and 0 to -0.3 ps on the falling one, and at ss
   the step into code 8 is -0.6 ps. The binary loads looked 12 to 18% too heavy against the thermometer unit, but
   with the binary capacitors cut from 0.04 fF to 0.036 and 0.034 fF the worst step at tt was still -0.94 and
   -0.88 ps (``benches/deskew.py --corner tt``, schematic), so the excess lies in the switches and where the
   binary loads sit on the line, not in the capacitors. Every trained code moves with the new delays.

   Three cures were tried on the way, each on rx_deskew alone at ss and code 127. A 2-fin pmos beside every switch
   (attempt 2, loads cut to 0.17 fF and 0.045 fF) left the first pulse 5 ps narrower than the running ones but was
   70 ps slower at code 127, dropped every pulse of a clock 39 ps high and failed the deskew bench's window at ss.
   A pmos switch on every node that rests high and an nmos switch on every node that rests low (attempt 3) kept
   each load at its running level and the code-0 delay at 344.8 ps, but no pulse of an 8 GHz clock 62 ps high left
   the line. A single switch loads the edge that leaves its node's rest level in full and the returning edge only
   late, so with every switch matched to its rest level every rising edge is slowed, and the high pulse narrowed by
   about 1.1 ps a stage until it vanished 34 stages in (isolated edges 706.3 ps rising and 691.8 ps falling). With
   2-fin inverters the transmission gates kept the first pulse as wide as the running ones but narrowed every high
   pulse. nmos-heavy gates on every node (4 and 2 fins, 3 and 1) lost every pulse of a clock 41 ps high, gates
   split by node as now passed it at 35.1 ps with 3 and 1 fins and at 38.6 ps with 4 and 1 fins, and the 4-and-1
   split added 8.5 ps to the code-0 delay. The clock reaches the line 38 ps high in the first pulse after a restart
   in the wake bench, and the 3-and-1 line lost it (24 of 32 cycles, edge_errors 8), as the 4-and-1 line and one
   with lvt small halves lost every pulse 38 ps high. With 3-fin inverters the same gates widen a pulse 38 ps high
   to 51 ps at code 127 and to 39 ps at code 0.

Deskew bench over its CPU budget
   The deskew bench costs 1,120 to 1,230 CPU s a corner (tt, ss, ff, on a shared machine) against a budget of
   360 CPU s. rx_deskew with its buffer and loads costs about 20 CPU s a simulated nanosecond at the 1 ps step that
   the delays need (a 2.5 ps step moved the code-0 delay by 6 ps), and every code needs an edge that crosses the
   whole line at that code alone, about 51 ns for the 128 codes. Changes of the binary bits are timed in 2.5 periods, because their loads sit on the last four
   stages, and only the 16 thermometer changes wait for the line to empty. No further cut was found. The
   transmission-gate line (Deskew swallows pulses after a restart) raised the cost to 1,560 to 1,610 CPU s a corner,
   because the cell has more devices, while its shorter delay left the per-code windows as they were.

Shorter deskew line (open)
   rx_deskew's insertion delay (259 ps at code 0, tt) is most of the clock path's advance over data (351 ps at tt and
   472 ps at ss from the pads, deskew bench), and the drift of that difference after training is a timing-budget term.
   The range at ff is 162 ps against the 103 ps that a whole eye needs, so the unit load could be a quarter smaller.
   A line of 48 stages with its 15 thermometer groups on three nodes each would then carry two of today's unit loads
   a node, the limit set by the 32-stage failure above, and would save about 60 ps at tt and 85 ps at ss, which by
   scaling would leave about 120 ps of range at ff and a largest step near 2.5 ps at ss. If the drift scales with
   the difference, that is about 3 ps of the 17.3 ps drift term at ss. These figures are scaled from the 64-stage line and
   not simulated, and the change would move every trained code, the model and the lane results, so it was not made.
   The transmission-gate line with 3-fin inverters is 229.9 ps long at code 0 (tt) and leaves 109.9 ps of range at
   ff, so that room is spent.

Deskew first edges after a stop
   The first edge after a stop is up to 31 ps late at code 127 (tt), because resting capacitors charge to vdd
   while running ones only reach vdd minus a threshold. Benches measure the fourth edge, and the wake sequence must
   discard the first edges after the clock restarts. With the transmission-gate loads the first edge at ck
   after a restart is 8.4 ps late at ss (wake bench, code 127).

Balanced deskew line for the training range (attempt 1, not landed)
   The sweep needs a range of two UI and two of the largest steps at every corner, and the line above gives 109.9 ps
   at ff. A rebuilt rx_deskew was tried: 64 stages of 3-fin inverters, balanced transmission-gate loads (2 nmos and 2
   pmos fins, 0.37 fF) on every load, a half load for bit 0, the binary loads on the first four nodes and the 15
   thermometer groups of four nodes after them (group 15 nearest the input), and a skewed pair of stages at the
   input that widens high pulses by about 10 ps, taken back by the output stages (3 and 1 fins, then 1 and 4). Its
   deskew bench stepped all 128 codes in one transient at one clock phase and anchored codes 0, 64 and 127 through
   the whole clock path.

   .. list-table::
      :header-rows: 1

      * - figure (schematic, deskew bench)
        - tt
        - ss
        - ff
      * - largest, smallest step (ps)
        - 2.136, 0.983
        - 3.514, 1.087
        - 1.455, 0.708
      * - range, rising and falling output (ps)
        - 194.47, 194.41
        - 294.63, 295.87
        - 135.46, 135.47
      * - range less two UI and two largest steps (ps)
        - 65.14
        - 162.61
        - 7.55
      * - ck-to-ckb spacing error at codes 0, 64, 127 (ps)
        - 2.0, 1.3, 1.7
        - -2.5, -2.7, -2.8
        - -0.1, -0.4, -0.2
      * - code-0 delay, rising output (ps)
        - 238.05
        - 313.93
        - 193.58
      * - bench CPU time (s)
        - 461
        - 503
        - 617

   Balanced loads without the skew pair lost a pulse 38 ps high at ss and code 127 (0.4 fF), or left 117.7 ps of
   range at ff (0.25 fF), because a balanced line narrows every pulse that is short against its loaded nodes' edges.
   With the skew pair every figure above was met, but the wake bench at ss failed. Its edge deck's operating point
   failed gmin and source stepping and the bias drifted 30.4 mV, which the bench refuses. Without the deck's
   transient operating point (a trial) the bias held within 0.7 mV and 32 of 32 cycles arrived, but 8 pulses of ck
   were runts, the shortest 28 ps against 37.5 ps. The first pulse after a rest leaves this line about as wide as it
   came in, where the line above widens it by about 12 ps. Plain output stages that keep the skew made the edge
   deck's operating point fail outright. The line was not landed, because wake_clock_edges is a met row, and the
   logic bench's ff phase sweep stays a listed miss (row deskew_range_sweep pending).

Clock converter duty cycle
   rx_clk2cmos gave 34% duty at 50 mV input, because its mirror-load output centred below the inverter threshold.
   The tail and mirror were doubled and the first inverter's NMOS widened, giving 48% at tt and 44% at ss.

Slicer too slow at ss
   The StrongARM took 55 ps at ss with a 0.55 V common mode. The tail and input pair were doubled to 8 fins, and
   it resolves in 46 ps.

Slicer held its decision on the fast process
   In ``benches/slicer.sp`` (20 mV at a 0.5 V common mode) q never toggled at ff and 105 C, at 0.665 V and at
   0.735 V, and 2 of 7 decisions were wrong at ff, 0 C and 0.665 V. The plain corners and every tt and ss crossing
   of temperature and supply decided right. With 25 mV, or with the common mode at 0.45 V, the ff cases decided
   right too, so the slicer held its previous decision against about 20 to 25 mV there. For a positive input xa fell
   faster than xb, yet outb still won. The SR latch loaded outa and outb unequally by its state, because outa's
   pulldown sat on top of a stack whose lower device was on, while outb's sat over an off device. A larger tail
   current leaves the input pair less time before regeneration, so the state-dependent load won. The outa and outb
   devices now sit at the bottom of their stacks, with their sources on vss. The slicer then decides 20 mV right on
   tt, ss and ff at every pairing of 0 and 105 C with 0.665 and 0.735 V, decides 5 mV right at those ff points, at
   tt, ss and ss at 0 C, and at tt with a 0.567 or 0.6 V common mode, and resolves 1.4 to 4.4 ps sooner.

Balanced deskew loads lose a narrow pulse
   The transmission-gate loads of the earlier line had their larger half matched to the node's rest level, which
   loads the edges of a rising input more than those of a falling one, so the ck-to-ckb spacing error grew from
   1.4 ps at code 0 to 18.6 ps at code 127 (tt). Balanced gates (2 nmos and 2 pmos fins on every load, 0.25 to
   0.4 fF) kept rise and fall within 0.4 ps of each other at both ends of the code range, and 0.4 fF gave 139.5 ps
   of range at ff. But at ss and code 127 no pulse of a clock 38 ps high left the line, the width that the first
   pulse after a restart has at the line input, and a clock 46 ps high came out 40.6 ps high. With 0.25 fF a pulse
   38 ps high came out at 31.9 ps, but the range at ff was only 117.7 ps. A balanced line narrows every pulse that
   is short against its loaded nodes' edges, where the earlier split widened high pulses in proportion to the load
   (38 ps in, 49.8 ps out at ss). These figures come from a deck of rx_deskew with its spine buffer and the lane's
   loads at one code (schematic). The kept line adds a skewed pair of stages at its input that widens high pulses
   by about 10 ps and takes it back in its output stages, so the pulse crosses the loaded nodes wide and the skew
   is the same at every code. A first output pair (3 and 1 fins, then 2 and 4) left a 6.9 ps spacing error at
   code 0 (tt) and was replaced by 3 and 1, then 1 and 4. The skew pair costs about 8 ps of insertion delay: the
   kept line is 238.1 ps at code 0 at tt (rising output, deskew bench) against 229.9 ps for the earlier one.

Deskew bench read a group before its decode settled
   The first run of the cheaper deskew bench (tt) read a falling step of -0.70 ps into code 120 and 4.11 ps out of
   it, so the largest step was 4.106 ps. Code 120 switches in group 15, which sits next to the binary loads and has
   the deepest decode (three expansion stages), and the first edge after the step passed its nodes while their gates
   were still turning on. The bench now leaves out the first edge after every thermometer step, which costs one UI
   for each, and the same corner then gave 2.159 ps with every step positive. That run was also over its CPU budget
   (643 CPU s: two sweep runs of 263 and 222 CPU s and an anchor of 157 CPU s at a 1 ps step over 5.35 ns). The sweep
   is now one run, and the anchor takes the 2 ps step of the model's delay deck and the lane at tt and ss and reads
   its first code 2.25 ns after the clock starts instead of 3 ns, which gave 535 CPU s at tt.

   Skipping one UI after a thermometer step failed at ss: the largest step was 4.04 ps (code 93 to 94, rising), with
   0.63 ps into code 93. A segment of 1.5 periods counts a rising and a falling edge in turn, and the skipped UI,
   like the group waits, swapped which of them came first in some groups. At ss the rising delay read at a code
   depends on that order by up to 0.7 ps (the cause was not found), so the steps of one group differed from those of
   the next. Skipping a whole period failed the same way (4.302 ps, code 125 to 126), because the waits still swapped
   the order in some groups. The bench now skips one or two edges after each thermometer step so that every code
   counts its edges in the same order, the falling edge first at even codes, which gave the smaller steps in a sweep
   of codes 80 to 96 at ss (largest 3.30 ps). Which of the two orders reads the delay of a code held for long was not
   checked. Two loads of one unit for bit 1 on two nodes, with one of bit 2's loads on the first node, made that
   sweep worse (4.26 ps at the step onto a group), and two unloaded stages ahead of the binary loads left the bit
   weights as they were (rising 0.93, 1.97 and 3.62 units, falling 0.85, 1.50 and 3.72), so neither was kept.

Wake bench at ss with the balanced deskew line
   With the balanced line, signoff sim signoff/overtia.toml wake --corner ss stopped before it counted any edge: in
   the edge deck, dynamic and true gmin stepping and source stepping all failed, the operating point came from the 2
   ns transient, and nb moved by 30.4 mV over the run, so the bench's drift check refused it. The same deck run as a
   plain op without the bench's optran 0 1 1 line converged by dynamic gmin stepping with the new line, where the
   earlier line failed gmin and source stepping too, and with the optran line the new line failed dynamic gmin
   stepping again. With that line taken out of the edge deck (a trial, not kept), the ss bench ran with 0.7 mV of
   bias drift and received 32 of 32 cycles, but counted 8 runts at ck, the shortest 28 ps against the 37.5 ps limit,
   so edge_errors was 8 (wake 19 word clocks, no retraining). The output stages take back the input skew, so the
   first pulse after a rest leaves the line about as wide as it came, where the earlier line widened it by about 12
   ps, and some restart phases bring it to the line narrower than 38 ps. Plain output stages (2 and 4 fins), which
   keep the skew, made the edge deck's operating point fail outright (time step too small) in the same trial. No fix
   was found in the time, so wake_clock_edges is missed at ss with this line.

Balanced deskew line behind a stronger spine (attempt 2)
   The balanced line was kept as it was and the narrow first pulse was traced through the wake bench's edge deck at
   ss (code 127, the first three bursts, signal nodes saved along the clock path). rx_clk2cmos put out the first
   pulse after a rest 58.6 ps high and the running ones 62.6 to 63.3 ps high, but the spine, driven by eight clk_buf
   in parallel into 132 fF at tt (158 fF at ss), swung only from 0 to 0.54 V, so at half the supply its high pulses
   were 38.5 ps in the first pulse and 50 to 54 ps in the running ones, and the lane's clk_buf cut them to 32.7 and
   47 to 50.5 ps. The line widened them by 11 ps at its input and took that back at its output, so ck was 27.8 ps high in the first
   pulse and about 56 ps in the running ones. The runts were made by the spine, not by the line, the receiver or
   rx_clk2cmos's hold gate, and the earlier line only hid them by widening high pulses by 12 ps at code 127.

   .. list-table::
      :header-rows: 1

      * - spine drivers (edge deck at ss, first three bursts)
        - 8
        - 12
        - 16
      * - high pulse at the spine, first and running (ps)
        - 38.5, 53.6
        - 49.8, 57.3
        - 52.9, 58.5
      * - high pulse at ck, first and running (ps)
        - 27.8, 56.5
        - 52.8, 61.6
        - 56.4, 63.4
      * - first rising edge at ck (ns)
        - 1.9715
        - 1.9610
        - 1.9566

   Twelve drivers were taken first, because they leave ck's running high time nearest half the period at ss. With
   them the edge deck's operating point failed gmin stepping again (nb moved 30.4 mV), even when every node was given
   a nodeset from a plain operating point of the same circuit at rest. A short transient of that deck converged at
   once by plain Newton iteration without the deck's optran line and failed gmin stepping with it, so the edge deck
   now starts from those nodesets and has no optran line. Its operating point no longer falls back to a transient,
   which the drift check refused anyway. The wake bench then met every row at tt, ss and ff, with 0 runts and the
   shortest pulse 57.9, 53.4 and 56.2 ps (``signoff sim signoff/overtia.toml wake --corner X``, schematic).

   The deskew bench's anchor through the whole clock path then gave ck-to-ckb spacing errors of 0.3, -0.1 and 0.3 ps
   at codes 0, 64 and 127 at tt, -0.1, -0.1 and 0.2 ps at ss and -2.1, -2.3 and -2.0 ps at ff, against -2.8 to 2.0
   ps behind eight drivers. In the capture bench ck was 60.0 to 73.8 ps high at ss at both clock extremes (55.6 to
   82.0 ps with the earlier line), and the worst setup rose from 16.4 to 26.7 ps at ss. The model bench at ss gave
   an early timing side of -3.28 ps (-0.105 UI) against -6.35 ps, with the clock jitter's early peak down from 7.1
   to 5.64 ps, so budget_timing is still missed at ss.

Deskew step at ss with the code held
   The deskew bench stepped the code inside one running transient and timed the first edges after each change. At ss
   it read the odd codes up to 1 ps slow (0.40 ps on average on the rising output), because a load just switched in
   starts from its holder's vdd and slows the first edge of each direction through it, and so read 3.61 ps as the
   largest step where the line held at codes 125 and 126 steps 4.29 ps (rising output). The bench now runs each
   thermometer group from its own operating point and holds each code for 3.5 periods, leaves out the first edge of
   each direction and times the next two, which must agree within 0.05 ps. On the line as it was it read 4.28 ps at
   ss (code 125 to 126), 2.09 ps at tt and 1.38 ps at ff.

   The cause was where the binary loads sat: bit 0's on n1 and bit 1's on n2, nodes that carry opposite edges, so
   each weight differed between the output edges. At ss and codes 0 to 2, bit 0 added 1.60 ps to the rising output
   and 2.32 ps to the falling one, bit 1 4.41 and 3.57 ps. From 125 to 126 the rising output gained bit 1 on a
   rising n2, the slow edge at ss, and lost bit 0 on a falling n1. Every bit now loads one odd and one even node.
   A cell can be made no lighter than about three quarters of bit 0's (1.23 and 1.71 ps with no capacitor, its
   switches and wire alone), so bits 0 and 1 sit on n2 and n3 behind stages of 6 fins, where a cell weighs about
   half, and bit 2 on n1 and n4. Budget of the change: the same 64 stages and loads at code 64, so drift and range
   unchanged; code-0 delay within about 1 ps (n1 drives twice the gate); 8 more devices and 2 more capacitors, about
   1% more CPU in every deck holding the line. Variants, each at ss from held single-code decks of the bench unless
   named:

   * Bits 0 and 1 on n1 and n2 behind 6-fin stages: the falling output 2.4 ps later at code 0, because the input
     skew pair's slow fall then drives twice the gate. With the skew pair doubled too, the falling output came
     2.1 ps earlier against the rising one than before, a narrower high pulse, and the step into code 8 was 3.81 ps.
   * Bits 0 and 1 on n2 and n3 at 6 fins and bit 2 on n1 and n4 at 0.37 fF: each bit within 0.15 ps of equal on the
     two edges, but bit 2 light, with the step into code 8 3.86 ps. Stages of 5 and 4 fins made bits 0 and 1 so heavy
     that the step into bit 2 fell to 0.0 and -2.0 ps.
   * Bit 2 at 0.43, 0.45 and 0.47 fF (whole bench): largest step 3.34, 3.17 and 3.13 ps, the last with the step
     into bit 2 the largest. 0.45 fF was taken.
   * With 0.45 fF the model bench's budget_timing at ss fell from -0.0666 to -0.0752 UI (signoff sim), because the
     binary loads now all lean slightly to the falling edge and n1 is heavier, which widened the high pulse at high
     codes (spacing-error term 1.74 ps a side against 1.53). A seventh pmos fin in n3's stage gave -0.0672 UI but
     made bits 0 and 1 lean to the rising edge (3.52 ps at code 123). A fourth fin on Nx1 in the output stage gave
     -0.0551 UI at ss, 0.3028 UI at tt (0.3118 before) and 0.4052 UI at ff (0.4165) and keeps the bits balanced,
     and was kept.

   With the kept line the held-code bench gives a largest step of 1.90, 3.17 and 1.36 ps at tt, ss and ff, a range
   of 194.9, 294.7 and 135.9 ps and a sweep range margin of 66.1, 163.4 and 8.2 ps (``signoff sim
   signoff/overtia.toml deskew --corner X`` on commit 605f9b6). At ss the capture bench gave 25.5 ps setup and
   56.6 ps hold and the wake bench 18 word clocks with every clock edge (signoff sim, the same line).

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

Lane transient aborts at ff
   At ff the lane transient stops at 1.38 ns with "timestep too small, trouble with node rb_rx", 280 ps after the
   receive dividers leave reset. Driving rb_rx with no source resistance made the operating point fail instead.
   The cause lies in the solver, not in the reset (see Stalls at ff below).

Deskew code step settles slowly
   After a code step the sampling clock edge settles in about three periods at tt and still creeps about 1 ps a
   period seven periods later at ss, because the switched capacitors reach their periodic level over many cycles.
   The delay deck measures the last three of ten periods. Training must allow for this after every deskew code
   change.

Reference off the eye centre
   At tt the slicer input carries ones at +152 mV or more and zeros at -400 mV or less, so the reference set at the
   mid level lies about 124 mV from the centre of the inner eye. The TIA is not linear between its two levels
   (M1 at 10.1 mA in a one and 2.1 mA in a zero). The smaller side, not half the eye, is the voltage margin.

Delay deck's operating point under KLU at 1.01 vdd
   In a sign-off run the tt model and lane benches stopped in drift_supply, the delay deck at 1.01 times vdd, with
   "Transient op failed, timestep too small", and the retries with a 1 ps step and gear integration failed the same
   way. The deck first ran after rx_retime and the lane's wires joined the delay path and the slicer's precharge
   was widened. Under KLU dynamic and true gmin stepping and source stepping failed and left nan in every node, so
   OPTRAN's transient could not start from them. With gmin and source stepping skipped, OPTRAN's transient found an
   operating point with nb at 0.329 V, while the default solver's gmin stepping converged on 0.421 V, so a transient
   operating point would have timed the clock on an unsettled bias. A deck whose operating point fails under KLU
   now runs again without KLU before the step and gear retries, and the retry is named in the bench's figures.

Lane CPU time
   The lane costs about 4.4 CPU seconds a simulated bit at tt and 5.2 at ss, four to five times the figure
   expected, because 1,942 BSIM-CMG devices cost about 25 ms a Newton iteration. The two rx_demux8 (378 devices
   each), tx_serializer (296) and rx_deskew (293) are the largest. No fix yet.

Gear integration tried for the ff stall
   With ``method=gear`` in every lane deck, the ff lane deck passed the 1.38 ns stall in a shortened run, but the tt
   lane deck then failed its operating point ("initial timepoint, trouble with node rb_rx"). Releasing rb_rx at
   0.85 ns or with a 60 ps edge left the ff stall at 1.38 ns, now named on node ck8, so the release time is not its
   cause. Trapezoidal integration is kept (Stalls at ff).

Looser tolerance tried for the ff stall
   A shortened ff lane deck at ``reltol=2e-3`` ran past 1.38 ns, and so did ``trtol=1`` and a 1 ps maximum step,
   while ``abstol=1e-10`` with ``vntol=1e-5`` and ``xmu=0.4`` stalled at 1.38 ns and 1.07 ns. With
   ``reltol=2e-3`` in every deck of the lane bench, the ff delay deck stalled instead, at 0.46 ns on node stby.
   The stall moves with the step sequence, so the reset timing is not its cause (Stalls at ff).

Clock delay measurement depends on the solver tolerance
   With ``reltol=2e-3`` in every deck, the ss clock delay measured by the delay deck came out at 646 ps instead of
   672 ps, so the bench chose deskew code 59 instead of 71. The sampling point then lay 5.5 ps outside the eye, and
   the ss lane made 8 errors in 136 bits. The slow settling of the deskew line after a code step is the likely
   cause. The delay deck keeps the default tolerance, and the sensitivity stays open for the deskew bench and the
   model, which must place the sampling point from these delays.

Lane deck alone at a looser tolerance
   With ``reltol=2e-3`` in the lane deck only, the ff lane ran to the end and compared 140 PRBS7 bits with no error
   (codes 19, 22, 28, deskew 72), and tt gave the same figures as at the default. The bench still failed at ff,
   because the eye measurement found no bit start whose folded eye is closed at the slot boundary. The ff eye is
   open over nearly the whole UI, so no phase of the 64-point grid falls inside a crossing. The eye is now folded
   over two UI (Wide eyes refused by the fold), and the looser tolerance was not taken (Stalls at ff).

Stalls at ff
   With ``set ngdebug`` the node named in a "timestep too small" stop is reported as nan, and after the stop every
   device of the deck reads nan. The named node is only the first node in the deck that no source holds (stby in
   the delay decks, rb_rx, ck8 or ck8b in the lane deck), which is why it changed with every edit. ngspice
   evaluates the OSDI BSIM-CMG devices at the last Newton iterate and has no predictor for them, so after one
   failed step every retry starts from the failed iterate. Once that iterate holds a nan, no smaller step
   recovers, and the step falls to 2.5e-24 s. In the ff delay deck the failed step was a 2 ps step taken just as
   the odd slicer began to regenerate (its tail fell 0.2 V in 1.6 ps at 3.69 ns). Devices are fastest and
   capacitors smallest at ff, so that corner fails first. At the last accepted point every node lay within -0.08 V
   and vdd plus 0.1 V. ``itl4=100`` stopped at the same time point, while a 1 ps maximum step ran through it, as
   it ran through the 1.38 ns lane stall before. On the signed-off cells the ff lane deck at a 2 ps step ran past
   1.38 ns and stopped at 6.13 ns instead (codes 19, 22, 28, deskew 72). A stalled block deck is now run again with
   a 1 ps maximum step, then with gear integration as well, and the bench prints each retry, so decks that never
   stall keep their step sequence. On the fast process every transient of every bench now takes the 1 ps maximum
   step from the start, and tt and ss keep 2 ps, so the delay decks and the lane deck of a corner share one step
   sequence. With a 1 ps step, the ff
   model bench ran to the end with delay_high, delay_low and drift_temp rerun (1,176 CPU s of block simulations),
   and the ff lane on the trained codes (24, 27, 28, deskew 49) compared 139 bits with no error. At tt the lane on
   the signed-off codes gave 140 bits with no error and a 598.5 mV, 0.917 UI eye, against 598.8 mV and 0.918 UI
   at a 2 ps step, but cost 1,428 CPU s instead of about 870. At ss it gave 138 bits with no error and a
   518.4 mV, 0.779 UI eye (519.4 mV and 0.779 UI before). The sampling point moved by 2 to 3 ps at both corners,
   because ck arrives 3.3 ps earlier at tt with the 1 ps step, and 4.2 ps earlier with a 0.5 ps step, while the
   clock pad edges move by 0.4 ps at most. The 2 ps step therefore leaves about 4 ps of integration error in the
   receive clock path at tt and ss. A 1 ps step everywhere would cost the lane about 1.6 times the CPU, which CI
   cannot carry beside the other benches (open in ``signoff/pending``, lane-step).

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

Clock extremes without the clock serializer
   The first clock-path deck of the capture bench drove the clock driver from a bench source. Its ss periods at
   the slicer spread only from 123.7 to 126.8 ps, against 115.8 to 133.3 ps in the lane, because the period spread
   at the driver input comes from the clock serializer. The deck now starts at the bench 8 GHz clock, with the
   transmit dividers of tx_serializer and the clock serializer as in the lane, and at ss the periods spread from
   115.7 to 131.9 ps and ck stays high for 55.7 to 82.1 ps.

Slicer-side decks with too few decisions
   The slicer-side capture deck first used the first 16 bits of PRBS7, whose odd half holds a single one near the
   end, so the odd slicer made no falling decision inside the 20 mV window and the bench stopped. The blocks now
   start at PRBS7 bit 61, which gives each slicer two rising and two falling decisions in every block.

Slicer left 20 mV undecided after a short ck low at ss
   With ck at its longest high (82.1 ps) in the shortest period (115.7 ps), both measured at deskew code 122 at ss,
   ck is low for 33.6 ps, and the even slicer did not change its output once in the 20 mV window (seed 1). No single
   cycle of that clock run is low for less than 43.9 ps, and with that low the same deck gave at least 31.3 ps of
   setup and hold. The 1-fin precharge devices on the sense amplifier outputs do not restore them within 34 ps at
   ss, so the SR latch keeps its last state. Nm7 and Nm8 of rx_slicer are now 2 fins. The deck at the same
   condition then gave at least 21.0 ps at every interface, and the slicer bench at ss still decides 20 mV with no
   error (falling decision 41.59 ps after ck rises).

Capture bench above its CPU budget
   The capture bench aims at 800 CPU s a corner. Four clock extremes over ten seeds make 40 capture runs, and one
   run of the whole path from the slicers to the word register took about 85 CPU s at ss, so the slicer side alone
   (about 20 CPU s at ss) runs for seeds 2 to 10 and the whole path for seed 1. With the clock-path run (about
   150 CPU s at ss) the bench took 1,464, 1,319 and 2,235 CPU s at tt, ss and ff in ``signoff sim`` on a shared
   machine, against 2,150 to 2,330 before for ten runs on one clean clock. The fast process takes 1 ps steps. The
   budget is not met.

Several seeds in one capture deck
   To share the time steps of the shared clock and data sources, the slicer-side paths of seeds 2 and 3 at tt
   (code4_short) were put into one deck as two instances of one subcircuit on the same bench sources, each through
   its own 100 ohm. The deck took 48.2 CPU s against 16.2 and 16.6 s for the same two decks run apart, because
   every time point now solves both paths and the two seeds' decisions fall at slightly different times. Not kept.

A 4 ps step for the capture decks at tt
   With the maximum step raised from 2 ps to 4 ps, the slicer-side decks of seed 6 stopped with "Timestep too small"
   on node ck, at 1.49 ns (code4_short) and at 0.15 ns (code122_long), and at 8 ps code4_short stopped at 0.15 ns.
   About half of the 2,381 time points of a 2 ps deck sit at the maximum step, so 4 ps would have saved about a
   quarter. Not kept.

A 2 ps step for the capture decks at ff
   At ff two slicer-side decks (seed 6, code4_short and code122_long, run with the tt clock extremes) ran at 2 ps in
   57.7 CPU s against 69.0 s at the 1 ps that every ff transient takes, but their margins moved by up to 0.93 ps
   (rank1_odd setup at code122_long, 32.57 ps against 33.50 ps). Halving the step changes the figures, so the ff
   capture decks keep 1 ps. Not kept.

A 2 ps step for the clock-path run at ff
   The capture bench's clock-path run at ff ran to its end at 2 ps in 257 CPU s, against 550 at the 1 ps that ff
   takes, but its clock extremes moved by up to 0.61 ps (shortest ck period at code 4, 123.82 ps against 124.43 ps,
   and 0.57 ps on the longest ckb high). Not kept. The tt run at 1 ps instead of its 2 ps moved them by up to
   0.75 ps (longest ckb high at code 122, 50.11 ps against 49.36 ps), so the tt extremes are not settled in the
   step either.

Capture bench CPU by part
   At tt on commit 0ae4384 the bench took 968 CPU s on this machine with other benches beside it: 1 for the levels
   deck, 2 for the clock code sweep, 244 for the clock-path run, 205 for the four whole-path runs and 516 for the
   36 slicer-side runs. Every capture run of one clock condition takes the same time points whatever its seed,
   because the breakpoints of the bench sources and the 2 ps maximum step set every step. A slicer-side run takes
   about 2,200 points at 6.4 ms each. About 300 of them come before the first bit (95 before the first ck edge),
   880 carry the bits at 20 mV, 860 those at the largest overdrive and 185 the quarter nanosecond after the last
   bit. A whole-path run takes 3,700 points at 14 ms, 820 of them after the last bit. The clock-path run spends 14
   to 27 s in Newton, gmin and source stepping, which all fail, 34 s in the 2 ns transient operating point at 1 ps
   and about 180 s in the 7,078 points of its transient, 2,283 of them before the code 4 window and 672 in the
   settling between the windows. The device load takes 91% of a run, so the cost follows the transistor count
   times the Newton iterations. The same slicer-side deck took 11.7 and 6.7 CPU s in two runs on the shared
   machine, so time points and iterations are the firmer measure.

Second demux rank in the slicer-side runs
   The slicer-side decks loaded each first demux rank with two second-rank rx_demux2 instances, 216 of their 446
   transistors, although no slicer-side interface reads a0 or a1. Without them the 36 runs at tt on the same clock
   extremes moved by at most 0.0054 ps and took 273 CPU s against 516. A run keeps its 2,248 time points and its
   analysis took 6.7 CPU s against 14.9 (code4_long, seed 6). Kept.

Clock-path operating point by transient alone
   On the clock-path deck Newton, gmin stepping and source stepping all fail at tt and ss before the transient
   operating point takes over, and the whole operating point took 48 and 61 CPU s at tt against 34 s for the
   transient alone. The deck now starts with ``optran 0 0 0 1p 2n 0``, and its first demux ranks start in the other
   state. At ff gmin stepping finds the operating point in 10 CPU s against 35 s for the transient, so ff pays 25 s
   more. The full search was tried again with the loads below left out, and at ss the transient that follows the
   failed stepping stopped with "Timestep too small; initial timepoint: trouble with node deskew_t11". Skipping only
   Newton and source stepping, or only source stepping, stopped it at tt as well. The transient alone found the
   operating point at tt, ss and ff. Kept.

Loads behind the clock-path loads
   The clock-path deck carried the data driver behind tx_serializer (60 transistors), and div2 and the two first
   demux ranks behind div4 (140), none of which drives ck or ckb. Without the data driver the tt extremes moved by at
   most 0.001 ps. Without all of them and with the operating point above they moved by at most 0.005, 0.013 and
   0.006 ps at tt, ss and ff. Two runs side by side, both without the data driver, took 209 CPU s without the div4
   loads and 241 with them. Kept.

Capture bench with the cuts
   With the three entries above, ``signoff sim signoff/overtia.toml capture`` took 678 CPU s against 968 at tt
   (189 for the clock path, 232 for the whole path and 255 for the slicer side), 680 against 961 at ss (180, 214
   and 286) and 1,081 against 1,401 at ff (316, 343 and 420). Every printed margin and clock extreme stayed within
   0.024 ps, and the worst setup and hold within 0.011 ps (34.4 and 45.0 ps at tt, 26.2 and 55.7 ps at ss, 36.8
   and 40.9 ps at ff). The whole-path decks did not change and took 232, 214 and 343 CPU s against 205, 222 and
   324, which is the spread of the shared machine. The budget of 800 CPU s is met at tt and ss on this machine, but
   not at ff, and not under the load of a whole sign-off run, where the bench took up to twice as long.

Capture margins scatter with the time grid
   The cheaper clock-path deck moved the clock extremes by up to 0.005 ps at tt, so the capture decks built on them
   put their source breakpoints a few femtoseconds away, and every step follows those breakpoints. The rank 1 odd
   setup of one tt slicer-side run at code122_long then moved by 0.79 ps (seed 6, 46.34 against 47.13 ps), and the
   same figure of the whole-path run, whose deck changed only in its clock condition, by 0.19 ps. At ss and ff no
   run moved by more than 0.024 ps. The printed figures did not come from those runs, but a single tt margin is
   only reproducible to about 0.8 ps when its clock condition moves, in line with the 1.6 ps that halving the step
   moved.

A 10 ps step for the clock-path operating point
   ``optran 0 0 0 10p 2n 0`` stopped at tt with "Timestep too small; initial timepoint: trouble with node rb". Not
   kept.

A 1 ns transient operating point
   With 1 ns of transient operating point instead of 2 ns the clock-path deck took 141 and 155 CPU s at tt and ss
   against about 185, and the tt extremes stayed within 0.021 ps. At ss the shortest and longest ck high at code 4
   fell by 0.12 and 0.14 ps (63.15 and 74.63 ps against 63.27 and 74.77 ps), because the bias settles for a shorter
   time. Not kept.

Unchanged levels left out of the slicer sources
   Each slicer source puts two corners at every bit boundary, also where its level does not change. Without those
   corners a slicer-side run took 2,182 time points and 7,342 Newton iterations against 2,248 and 7,509, and its
   margins moved by up to 0.064 ps (retime setup at the largest overdrive, code4_long, seed 6). Not kept.

Four clock conditions in one run (not built)
   Every condition needs its own reset release and preamble, because the worst holds of both short conditions at
   tt (48.2 and 45.0 ps, rank 1 odd, seed 6) are taken at the first ck4b edge after the dividers leave reset,
   435 ps into the run. Runs in one transient would share only the supply ramp before the first ck edge, 95 of
   the 2,182 to 2,277 points of a slicer-side run.

Fewer bits (not built)
   The worst margins at tt come from edges across the whole run: the first rank 1 edge after reset (435 ps), the
   early bits at 20 mV (591 and 779 ps), the middle of the run (1,185 ps) and the last bits at the largest
   overdrive (2,060 to 2,502 ps). At ss they lie between 442 and 2,736 ps, and the whole-path setups of rank 2 and
   rank 3 at tt come from 0.15 and 0.41 ns after the last bit. No block or tail can go without one of them.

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

Kept run replaced by a wider later run
   The sweep reconsidered its kept run only when a new widest run appeared, so with runs of 20, 26 and 30 codes it
   kept the first until the third and then took the third, where the rule of the training table gives the second,
   one UI earlier. The model's straight line makes every eye equal, so no case saw it. On a line of three sections
   stepping 2.9, 2.32 and 1.93 ps a code (the logic bench's unequal-eye case, model), the sequencer of commit
   cc9e619 trained all 16 lanes to codes 68 to 73, the centres of their third runs, against 38 to 43 for the
   second. Each lane now keeps the last four runs that were the widest so far and takes the first of them at least
   three quarters as wide as the widest when the sweep ends. The case passes with every lane within 1.5 codes of
   the second run's centre. A sequencer that takes the widest kept run alone failed it as well.

Kept runs indexed in three dimensions
   Icarus 13 stopped with "A reference to a net or variable is not allowed in a constant expression" on
   ``kept_length_q[i][0]``, a lane's slot of a three-dimensional packed array indexed in a loop. Each lane's kept
   runs are one 28-bit word, shifted by seven bits when a run is added, and slot 0 is its low seven bits.

Phase sweep ran on the nominal figures
   The first phase sweep printed the same worst distance (35.92 codes, 61.68 ps) at tt and ff and trained all 32
   skews at ff, because the helper that starts a training built the model from the nominal figures and never
   received the corner's. The corner's parameters are now passed to it, and ff finds no eye at six skews as the
   design review's run did.

Eye centre taken from runs the sweep cannot see
   With the rule applied to runs on a fine grid of codes, the tt sweep read a worst distance of 35.9 codes, because a
   run whose first error lay between codes 0 and 1 counted on the fine grid but not on whole codes. The run is now
   chosen on whole codes, as the sweep sees it, and only its eye's edges are found between codes.

Noise at the end of the range
   At ss one skew (29.30 ps) trained to code 13 where the noiseless model's rule gave the eye centred at 47.8, one
   UI later. Code 0 lay within one code of that eye's first edge, so noise made it an error and the run after it
   qualified. The check takes both readings of an open end code that lies within one code of an eye edge.

Deskew sweep finds no eye at ff (earlier line)
   The logic bench's phase sweep at ff (range 109.9 ps, largest step 1.31 ps, eye 0.941 UI, line figures of the
   sign-off run at commit 5e93e73, model) trained 26 of 32 skews. The sequencer ended with "no eye" for the
   skews from 27.34 to 37.11 ps, because the first error band then falls so far into the range that no whole
   eye with errors at both ends follows it within 109.9 ps. The trained skews lay within 0.53 codes
   (0.45 ps) of the eye centre. The fix is the line's range, at least two UI and two steps (127 ps) at every
   corner. The ff case stood in the logic bench as a listed miss until the balanced line's figures were typed in.

Transmit words unknown from an enum comparison in a port connection
   With ``.enable_i (source == SourcePrbs)`` on the shared PRBS generator, Icarus 13 left enable_i unknown, so every
   transmit word and tx_bits_o stayed X and the reset test counted 128 unknown output bits. The comparison is
   assigned to a named signal, which is connected instead.

Standby released before the drivers after a synchronised reset
   With every clk_i register reset from a synchronised copy of rst_ni, the idle and wake case failed with "hold rose
   at 10375 ps, after a driver turned off at 10375 ps". The analog controls left reset two word clocks later than
   before, so the bench saw one record with standby off while the gearbox still held the drivers off, and the
   case's search for idle entry started there. The analog controls are reset by rst_ni itself and take the first
   levels of training on the first clock, as they did before.

Dead lane unknown with a synchronous reset of the write side (not kept)
   With the receive write pointer reset synchronously from the lane's reset synchroniser, the dead-lane time-out
   case stopped with an unknown code output: a lane whose word clock never starts never sees that reset, its Gray
   pointer stays unknown, and the unknown reached the lock and the slicer search through the synchroniser. The
   write pointer, its selects and its Gray code are reset asynchronously again, as a one-hot ring.

Kept-run lines with slow edges changed by noise
   The first lines for the 16, 19, 21 and 16, 19, 24 cases used first-order edges set to an eye of 0.7 UI (a 27 ps
   time constant). There an error band is 4 to 5 ps wide between the thresholds that noise and the trained codes
   can reach, more than the largest step, so lane 15 measured a run one code wider than the model's and kept the
   19-code run, and in the second case training was still in the sweep after 14,000 words. The lines now use an
   eye of 0.92 UI, with every open code 0.6 ps inside the eye with the threshold 27 mV either way and every closed
   code 0.6 ps outside it at any threshold code within one of the trip points.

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
   and with a 1 ps step. A transient that stalls was then run once more with gear integration, and the bench
   printed how many decks needed it. The retry now limits the step first (Stalls at ff).

Clock comparator beyond the slicer ramp at ff
   The rx_clk2cmos output did not rise on the plus or minus 40 mV ramp at ff, because its seed-1 trip point
   there is 41.5 mV. Its ramp spans plus or minus 100 mV, which costs no resolution because it decides
   continuously.

Drift deck stalled at ff
   In ``signoff sim signoff/overtia.toml model --corner ff`` the delay deck at 1% more supply (delay_high) stopped
   at 3.69 ns with "Timestep too small, trouble with node stby", with trapezoidal and with gear integration. Three
   more runs of the same deck stopped at the same time point: KLU with gear integration, 10 fF on stby, and stby
   driven through 1 ohm instead of 1 kohm. KLU with trapezoidal integration stopped earlier, at 0.54 ns. The node
   named is not the cause, and the stall belongs with the ff lane stall (Stalls at ff).

Planted circuit fault for the voltage budget
   A planted circuit slip must drive budget_voltage below 0 with the model bench running to the end. Four were
   tried on copies of the tree, each with the model bench at tt or ss. The driver's mid mode wired to every slice
   stops the bench in the delay deck at tt, because the clock reference search ends near code 0 and the clock
   receiver never toggles. One slice moved up or down in mid mode stops it at tt in the slicer ramp (the seed-1 even
   slicer decides 1 at every step once the balanced S2D common mode reaches 0.595 V) and at ss in the delay deck.
   Half a slice up stops it at tt in the slicer ramp. rx_tia's drain capacitor typed 0.2 fF for 0.2 pF runs to the
   end at tt but only lowers the margin from 63.3 to 42.1 mV, and stops the bench at ss. The data and clock lanes
   share tx_driver, rx_tia, rx_replica and rx_s2d, so a slip in them moves the clock search as well, and a crash is no
   catch. Later slips of rx_s2d, rx_slicer and rx_tia either stopped the ss slicer ramp, because less S2D current
   raises the slicer common mode, or left the margin positive. rx_s2d's tail decoupling capacitor wired to outp
   instead of nb slows one S2D output without moving the DC point, and the model bench runs to the end at every
   corner with budget_voltage at -12.8 mV at ss (larger bias core, since removed) and -14.4 mV at ss with the core as
   built, so that slip is the planted fault. The even slicer's dependence on common mode is a finding of
   its own: at tt its trip point holds near +4 mV at 0.552 V but it decides 1 from -39 to +34 mV at 0.595 V.

Block decks run three times a corner
   The model, lane and latency benches of a corner each ran the same fifteen block decks, 5,060 of the 27,500 CPU s
   of the sign-off run (946 to 1,730 CPU s a corner in the model bench and 1,200 at ss in the latency bench). A
   finished block run is now kept in ``build/store`` under a key of the deck and the contents of the files it
   reads, and a bench that asks for a deck that another bench is running waits for it. At tt the model bench took
   all 15 decks from the store in 2 s and printed the same figures as the lane bench that ran them (869 CPU s).

Delay decks started off their bias point
   With the default solver, gmin and source stepping failed in delay_high, delay_low and drift_temp at ss and in
   delay_high, delay_low and drift_supply at ff, and the 2 ns transient of OPTRAN left nb at 0.32 V against 0.46 V.
   At ss ck's duty then crept from 0.15 at 1.5 ns to 0.39 at 3 ns, where the first code is read, and 0.45 after 5 ns,
   so the ss model read duty_ck 0.384, drift_supply -12.1 ps and a timing margin of 0.052 UI. A nodeset of nb and pb
   from bias_gen alone (0.460 and 0.296 V at ss) made gmin stepping converge at ss, but drift_temp still fell back at
   ff until its levels were taken at its own temperature, and at tt, where every deck had converged without it,
   delay_high and delay_low then fell back. Under KLU gmin stepping converges in every block deck at tt, ss and ff
   with no nodeset, so every deck of the lane bench except the noise deck now runs under KLU, and the bench prints
   the decks whose operating point came from a transient (blocks_transient_op, 0 at every corner). At ss the KLU
   figures match those of the converged nodeset run to 1e-4 (duty_ck 0.465, drift_supply -7.6 ps, timing margin 0.278
   UI, voltage margin 33.9 mV unchanged), ck's duty at the drift code is 0.465 in its window and 0.467 in the last
   ns, and training chose codes 38, 40, 42 and deskew 22 instead of 23. The ss lane on those codes compared 138 bits
   with no error and a 510.5 mV, 0.754 UI eye (516.6 mV, 0.754 UI on deskew 23 before). At tt the codes (25, 28, 30,
   28) and the lane (140 bits, no error, 586.6 mV, 0.899 UI) are unchanged, and at ff the model bench ran to the end
   with the codes unchanged (21, 24, 28, 48). On the sign-off run's codes the lane deck under KLU gave the same bits
   and eye as before at every corner (586.6, 516.6 and 558.1 mV) for 912, 942 and 1,502 CPU s (1,051, 1,110 and 1,733
   on the loaded machine before).

Block decks shared between benches (withdrawn)
   With the store of finished block runs the model bench of the sign-off run ran no deck of its own at any corner
   (15 decks taken from the store, 0 CPU s), nor did the latency bench, so their budget and latency figures were the
   lane bench's simulations. Benches may share no results, so the store and its tests were removed and every bench
   runs its own decks. The cost was won back in the decks instead: the two delay decks, which both ran the 3 ns
   settling segment at code 64, became one deck over the same nine codes, each later code is read after eight
   periods instead of ten, and the demux deck stops 0.7 ns earlier. The model bench's block decks went from 577 to
   510 CPU s at tt and from 497 to 440 at ss with rx_retime's clock gates added to the delay path, and the latency
   bench runs only the decks on its path (293 CPU s at ss).

Model bench above its CPU budget at ff (open)
   At ff the model bench's block decks took 763 and 801 CPU s in two runs against 600 a corner, because every
   transient there takes a 1 ps maximum step. Reading the delay deck's first code earlier was tried on the
   waveforms: after 16 periods instead of 24, ck's phase at code 64 lies 0.03 ps (ff) to 0.25 ps (ss) and its duty
   0.0005 to 0.005 from the 24-period values, and the drift decks creep alike, so the first segment was kept.
   Part of that creep at tt came from the delay deck's transient operating point (Delay deck from a transient
   operating point at tt). From the converged operating point the first code is read after 22 periods (First
   delay code after 22 periods), and the drift decks stop after 16 (Drift decks read against the delay deck's own
   window). Run side by side with the decks as they were, the changed decks at ff took 177
   CPU s (delay, 192 before), 17 (serializer, 20) and 56 (demux, 61), the drift decks 9,609 and 9,649 Newton
   iterations against 15,283 and 22,814, and the operating point deck adds 5 CPU s. In one model bench at ff the
   block decks then took 720 CPU s against 883 for the decks as they were, still above the 600 a corner. The
   unchanged jitter deck took 234 and 259 CPU s in those two runs, so part of the difference is the machine's load.

A shorter jitter deck
   The tt jitter deck of the model bench runs to 7.5 ns and reads the edges after 2.5 ns. Read from the same run up
   to 6.5 ns instead, the late peak falls from 1.80 to 1.14 ps, and up to 6.0 ns the early peak falls from 2.64 to
   2.38 ps. The peaks are extremes over the edges read, so a shorter run reports less jitter. Not kept.

Delay deck from a transient operating point at tt
   In the tt model bench the delay deck's gmin and source stepping failed under KLU, and OPTRAN's 2 ns transient left
   nb at 0.344 V against 0.419 V in the jitter deck of the same run (blocks_transient_op 1). Its 24-period first
   segment did not settle that: read after 16 periods instead, ck's phase at code 64 moved by 1.17 ps, against 0.11
   ps from a converged operating point. The data delays came out 1.1 and 1.3 ps long and duty_ck 0.0087 low, and both
   drifts, which are taken against this deck, 0.36 ps high. At ff the drift deck at 1% more supply failed its
   operating point under KLU and again without it, and started with nb at 0.386 V after 116 CPU s (78 for the drift
   deck at 10 C). The delay path's operating point is now solved once, in a deck of its own at the drift deck's 10 C
   above the corner, where stepping converged at tt, ss and ff, and the delay and drift decks start from its node
   voltages as nodesets. They then converge in 5 or 6 Newton iterations (0.2 CPU s), where the tt delay deck took
   8,974 iterations and 35 CPU s and the drift decks 2,109 and 1,549 iterations and 8 and 6 CPU s. Nodesets of nb and
   pb alone were tried first: the tt delay deck then converged in 3.8 CPU s, but drift_temp fell back to a transient
   operating point and drift_supply found none, so every node voltage is carried. A second ``op`` in the same run
   after an ``alter`` does not start from the first one's solution (9,974 iterations), so the point is passed between
   runs. At tt the bench now prints data delays of 67.57 and 67.45 ps, ck and ckb delays at code 0 of 392.92 and
   392.35 ps, duty cycles of 0.4846 and 0.5255, drifts of 3.77 and -4.53 ps and a timing margin of 0.2648 UI (0.2539
   before), and budget_voltage is unchanged at 109.14 mV. The drift term keeps 8.30 ps, because both drifts moved by
   the same amount. At ss, where every deck had converged, every printed figure is unchanged. At ff no deck is
   retried any more, drift_supply reads -2.99 ps instead of -3.52 ps, and the timing margin 0.3427 UI instead of
   0.3259 (with the shorter segments below).

Serializer deck a word longer than it reads
   The serializer deck ran two words past its last change, while the last marked word's pulse reaches the driver
   input about 0.5 ns after that word's change. Read from the tt and ss runs cut a word earlier, the delay is the
   same (484.49 and 480.44 ps), so the deck ends one word after its last change, at 3.45 ns instead of 3.95 ns.

First delay code after 22 periods
   With the delay and drift decks started from a converged operating point, ck's phase at code 64 read from the
   same runs after 22 periods instead of 24 lies 0.015, 0.028 and 0.002 ps from the 24-period value at tt, ss and
   ff, its duty cycle 0.0002, 0.0004 and 0.0000, and both drifts within 0.005 ps at tt and ss (0.03 ps at ff, where
   the drift deck at 1% more supply still started from a transient operating point). After 20 periods ss's duty
   cycle moves by 0.0009, so 22 periods were taken. The delay deck and both drift decks each lose 0.25 ns of the
   delay path, 0.75 of 18.05 ns. The tt bench then moved no printed figure by more than 0.0002 in a duty cycle,
   0.005 ps in a drift and 0.0001 UI in the timing margin.

Drift decks read against the delay deck's own window
   Each drift is the change of the clock-minus-data delay at code 64, and the drift deck and the delay deck creep
   alike during their first segment. Read with both decks' windows ending after 16 periods instead of 22, the
   drifts lie within 0.031 ps (tt), 0.018 ps (ss) and 0.006 ps (ff) of the 22-period values, and within 0.07 ps
   after 12 periods, while ck's phase alone moves by 0.09 to 0.14 ps at tt and ss after 16. The drift decks now stop
   after 16 periods, 0.75 ns earlier, and each drift is taken against the delay deck's phase over the same
   window, while the delays and duty cycles keep the 22-period window. At tt the drift for 1% supply moved by
   0.031 ps and the timing margin by 0.0009 UI.

Shorter demux deck
   The word clock edge that takes both of the demux deck's steps comes 1.786, 1.806 and 1.774 ns after the falling
   step at tt, ss and ff, and read from the runs cut 1.9 ns after the fall the demux delay is unchanged at every
   corner (1,914.09, 1,928.51 and 1,907.29 ps). The deck now ends 2.1 ns after the fall instead of 2.3 ns.

Fewer saved vectors in the delay-path decks (not kept)
   The delay and drift decks write eight vectors but keep every node while they run. With a ``save`` of the eight,
   the tt drift deck at 10 C took 40.9 CPU s against 40.7 for the deck as it was, run side by side, with the same
   1,970 time points and 7,820 Newton iterations, because loading the BSIM-CMG devices takes 37 of the 41 s. Not
   kept.

Seven periods a later delay code (not kept)
   Read from the tt delay deck after seven periods instead of eight, every later code's phase lay within 0.074 ps.
   At ss the three-period window then starts while edges are still in flight after the code step (delays spread
   from 27.9 to 50.1 ps), and the deck fails. Not kept.

Shorter settling deck (not kept)
   The settling deck runs 10 ns after the wake. Cut 2 ns earlier, the tt settling time is unchanged at 2.867 ns, but
   the ss one falls from 4.124 to 4.106 ns, because the last 0.5 ns of the run set the final value. Not kept.

Shorter clock windows in the capture bench
   The clock extremes at deskew code 122 come from the last period of their 24-period window at tt: one period
   fewer gives a shortest high of 76.3 ps and a shortest period of 123.6 ps against 76.0 and 122.8 ps. Not kept.

Wake bench
----------

Clock restart deck stalled at a longer step
   The clock lane's stop and restart deck costs about 27 CPU s a simulated nanosecond at tt with 2 ps steps. With a
   maximum step of 10, 5, 4 or 3 ps it stopped with "timestep too small" between 0.44 and 2.33 ns, on ck8, deskew6,
   rb_rx or vdd, with trapezoidal and gear integration alike. The deck keeps 2 ps steps, and its bursts were cut to
   one 2 GHz cycle of run and one of stop, so eight bursts cost about 200 CPU s at tt.

Received cycles counted in the wrong burst
   The first edge count gave 2, 4, 4 and 5 cycles received for bursts of 4, because the path from the clock
   serializer to ck (about 0.7 ns at code 127 at tt) is longer than the gap between bursts. The received bursts are
   now counted in the send windows moved by the delay of the first edge less two periods, and the run ends 1.2 ns
   after the last stop so that the last burst reaches the dividers.

Settling run stalled at a longer step
   The settling deck ran at tt with a 20 ps maximum step (21 CPU s, 9 ps off the 2 ps result), but stalled at ss and
   ff at 20 ps and at 5 ps, and at tt as well once bias_gen carried the replica-bias loop. Each stall was rerun at
   1 ps, which took about 5 CPU minutes for 34 ns, while the same ss deck ran at 20 ps an hour later (17 CPU s). The
   deck keeps 20 ps with the retry at 1 ps and ends 16 ns after the wake, and a first compared word later than that
   is read from the settled end of the run.

Deskew line drops the first cycles after a restart at ss
   At ss the wake bench counted 16 of 32 cycles at ck. A deck with two bursts of 16 cycles showed all 16 on the spine
   and at the line input, but 14 at rx_deskew's output at code 127 and 15 at code 64. The first edges that arrive
   come 110 to 115 ps apart instead of 125, which points at the first pulses after a rest being delayed until they
   vanish in the loaded line. After a wake the receive dividers would count fewer cycles than were sent, and the
   receive words would shift. The same deck with the earlier rx_deskew, whose off loads floated, passed no edge at all at code 127. tt
   and ff pass. With transmission-gate loads the ss bench counts 32 of 32 (Deskew swallows pulses after a restart).

Edge deck from an unsettled bias
   The stop and restart deck took its operating point from 2 ns of transient whenever gmin and source stepping
   failed. That left nb at 0.446 V at ss against 0.478 V settled, moving by 30 mV over the run, and with the
   attempt-2 deskew line it left pb at 0.57 V against 0.38 V. A deck of bias_gen and the clock lane alone now finds
   the operating point, the edge deck starts from its node voltages as nodesets with a plain Newton iteration
   first, and the bench fails when nb or pb moves by more than 2 mV from the start to the end of the run. With the
   earlier rx_deskew at ss the run then started settled (0.7 mV of drift) and still counted 22 of 32 cycles at ck,
   so the lost cycles were the line's and not the bias's.

Link budget
-----------

Jitter deck with every clock stuck
   The first jitter deck at tt ran to its end with the data and clock driver inputs, the spine and ck all within
   1 mV of a rail. The lane clocking in the delay path names its divider outputs ck4 and ck4b, and the deck gave the
   transmit divider's outputs the same names, so two dividers fought on one net and neither toggled. The transmit
   clocks are now tx_ck4, tx_ck4b, tx_ck2 and tx_ck2b.

A longer step for the jitter deck
   To bring the jitter deck under 150 CPU s its step was raised from 2 ps to 4 ps at tt. After two minutes the 4 ps
   run had reached 2.8 ns of transient and a 1 ps run started beside it 3.8 ns, so the step is set by the edges in
   the circuit and a longer one buys nothing. Not kept. The deck keeps 2 ps, where the 1 ps run agreed within
   0.02 ps on both peaks, and costs 180 to 221 CPU s at tt and ss and 326 at ff, where every transient takes a 1 ps
   maximum step.

Timing budget below zero at ss
   Counted per side with the measured clock jitter, the timing margin at ss reads -0.185 UI (model bench at ss), so
   the budget_timing row is missed there. The early side starts from a half width of 24.5 ps and loses 10.1 ps of
   drift, 7.1 ps of clock jitter and 6.1 ps of random terms. Variants of the jitter deck put most of the jitter on
   the clock trace's two neighbours (2.35 ps early with them quiet, against 7.11 ps) and none on the shared 8 GHz
   lines or the shared bias. The crosstalk enters on the trace and the drift comes from the length of the clock
   path, so neither has a small fix inside a cell. Not fixed.

Clock receiver bandwidth against the ss jitter (attempt 1, not kept)
   The early side at ss loses 7.1 ps to the early peak of the sampling edge's jitter. The model's jitter deck at ss
   (deskew code 64, schematic, run outside signoff with extra probes) timed the rising clock edges along the path:
   7.09 ps peak to peak of time-interval error at the receiver pad, 9.25 ps at the TIA output against the replica,
   9.61 ps at the S2D output, 10.95 ps at rx_clk2cmos's output and 9.83 ps at ck. Two receiver changes were run in
   the same deck. rx_clk2cmos's amplifier at twice its width (tail, pair and mirror at 8 fins) gave early and late
   peaks of 7.09 and 5.46 ps, and the clock lane without its standby S2D pair on the TIA output gave 7.10 and
   5.55 ps, against 7.12 and 5.50 ps. rx_clk2cmos's delay follows the slope of its input (correlation -0.97 over the
   edges) but spreads by only 1.5 ps peak to peak. The threshold is no lever either: at the TIA output the rising
   edges jitter least with a low threshold and the falling edges with a high one, and the larger of the two is
   smallest near the centre, where the threshold already sits. The jitter is made on the trace and in the TIA, so
   neither change was kept.

Spine at full swing (attempt 2, not kept alone)
   In the same deck the spine at ss swung only from 0.05 to 0.59 V with edges of 10 mV/ps, because eight clk_buf
   drive about 160 fF. Its falling edges jittered 14.5 ps peak to peak against 10.7 ps at rx_clk2cmos's output, and
   it doubled every change of the clock's duty cycle that came from the receiver. With 1% more supply on the clock
   TIA, replica and S2D alone, the S2D output's high time moved by -2.2 ps and the spine's by -5.9 ps, which is most
   of the ck drift that the clock front end and the bias show in the per-block split of the datasheet. Two
   predrivers and 24 buffers give full swing at ss (0.00 to 0.67 V, 26 mV/ps). The model bench at ss (run outside
   signoff, schematic block decks) then read 9.37 ps of drift against 10.46, early and late jitter peaks of 6.79
   and 4.47 ps against 7.12 and 5.50, and a ck delay 19 ps shorter. The old spine's shrinking high pulse had
   hidden part of the lane clocking's ck-to-ckb spacing error, which grows with deskew code (-5.9 ps at code 0 to
   +7.5 ps at code 127 at ss). With the full spine it ran from +3.2 to +17.6 ps, and the spacing term grew from 2.96
   to 4.69 ps. The ss timing margin fell from -0.2032 to -0.2131 UI, while tt rose from 0.1336 to 0.1481 UI (model
   bench outside signoff). Kept only together with attempt 3.

Full spine with a duty offset in rx_clk2cmos (attempt 3, offset not kept)
   rx_clk2cmos's first inverter (5 fins up and 2 down, was 2 and 3) trips above the centre of the amplifier's slow
   output, which moves ckb 6.3 ps (ss) and 4.7 ps (tt) closer to ck than in attempt 2. The spacing error then starts
   at -3.1 ps (ss) and -4.9 ps (tt) at code 0, and over the codes the sweep can train it reaches 3.1 ps at ss and 6.2
   ps at tt, against 5.9 and 10.5 ps before. The clock comparator's trip moves by 10 mV (ss) and 17 mV (tt) at the
   S2D output, and the clock reference search takes it up with one code more. signoff sim of the model bench read
   -0.1051 UI at ss (early side -3.28 ps, late +0.20 ps), 0.2086 UI at tt and 0.2176 UI at ff, against -0.2032,
   0.1336 and 0.183 UI before (sign-off run of commit 5fdc4a4). Of the rows that read these blocks, wake at ss
   (signoff sim) reads 19 word clocks and 32 of 32 cycles, and outside signoff the capture bench gives 20.1 and 50.3
   ps of setup and hold at ss (was 16.4 and 48.8) and 30.0 and 42.0 ps at tt (was 28.3 and 47.7), the offset bench
   3.14, 4.49 and 3.78 mV after trim at tt, ss and ff with no search out of range, and the latency bench 3.83 word
   clocks at ss. The ss early side still lacks 3.3 ps. From its 24.5 ps half width it loses 9.3 ps of drift, 6.6 ps
   of jitter from the clock trace's neighbours and 6.1 ps of random terms. In the per-block split made before the
   change, rx_deskew makes 4.85 ps of the drift for 1% of supply and 2.40 ps for 10 C at code 64, so a deskew line
   with less insertion delay is the lever left.

   These runs were made with the deskew line of the sign-off run of commit 5fdc4a4, whose ck-to-ckb spacing error
   grows with code. The balanced rx_deskew keeps that error within 2.3 ps over code at every corner (deskew bench),
   so the duty offset would only have moved ckb about 6 ps off its place. The balanced line was therefore taken with
   the 24-buffer spine of attempt 2 and rx_clk2cmos as it was, in place of the twelve drivers chosen with the line.

Lane deck cost
--------------

Lane operating point at tt
   The tt lane deck on codes 25, 28 and 30 and deskew code 53 (mismatch seed 1, schematic) found no operating point
   under KLU. Newton, gmin and source stepping failed, and the fallback transient at 5 ps steps stopped with
   "timestep too small". The bench then ran the deck again without KLU, where the same happened (199 CPU s in a
   1 ns copy of the deck run outside signoff), and a 1 ps maximum step on the transient line does not reach the
   fallback transient, whose step is its own. A fallback transient at 1 ps steps converged under KLU in the 1 ns
   copy (92 CPU s for the operating point), so the lane deck now steps it at 1 ps (``optran 1 1 1 1p 2n 0``), and
   the bench prints the lane's own retries as ``lane_retried``.

Lane operating point from the transient alone (not kept)
   With Newton, gmin and source stepping skipped as well (``optran 0 0 0 1p 2n 0``), the tt lane in signoff sim
   ran once in 1,055 CPU s and compared 140 bits with no error (554.6 mV, 0.910 UI), but the ss lane (run outside
   signoff) read 476.9 mV and 0.757 UI against 519.9 mV and 0.769 UI in the sign-off run. The same ss deck with
   Newton and the stepping left in read 139 bits with no error, 519.7 mV and 0.769 UI in 896 CPU s. The 2 ns
   transient is likely too short for the ss bias, which settles in 4.1 ns, so only the stall was mended.

Spine buffers merged (not kept)
   In a 1 ns copy of the same deck without KLU, the 26 spine clk_buf (104 transistors) replaced by one buffer of
   twice and one of 24 times the fins took 65.8 CPU s of transient against 67.0 for the deck as it is. That is within
   the spread of repeated runs, and a merged buffer would draw one mismatch value for 24 cells, so the spine was left
   as it is.

Group logic flow
----------------

Setup at the slow corner on regular threshold cells (attempt 1, not kept)
   The first flow synthesised ``overtia_group`` onto the regular threshold cells and mapped its adders onto the kit's
   full-adder cells. After placement clk_word missed setup by 433 ps at the slow corner (ideal clocks, placement
   parasitics), on the sequencer's sweep arithmetic from kept_length_q to deskew_o and its latency arithmetic into
   lane_early_q and lane_bad_q, about 30 gates deep. The repair after clock tree synthesis brought it only to -430 ps.
   Synthesis onto the super-low threshold cells, with the adders left to ABC, gives the same netlist 270 ps of slack
   before placement (ideal clocks, no wires), and was kept.

Hold at every register from port budgets at the clock pin (attempt 2, not kept)
   With every port delay counted from the clock edge at its pin, the built tree put the registers behind their
   inputs. The repair after clock tree synthesis found 6,240 endpoints short of its hold margin, most of them
   rst_ni's removal checks, the worst 183 ps short at clock_static_i's synchroniser, and did not finish. The port
   budgets of clk_word and clk_2g now count from the mean clock arrival at the registers, and the SDC is read again
   on the built tree before that repair. The receive words still count from their rx_word_clk_i pin, beside which
   they are launched.

Group logic at 29,582 cells after the datapath resets were removed (not kept)
   With one PRBS generator, no reset on the word, FIFO and shift registers and the clk_i registers reset
   synchronously, synthesis (flow as configured) still gave 29,582 cells and the floorplan 31,011 instances. The kit
   has no multiplexer cell and ABC's speed script maps a 2:1 multiplexer to about two cells, so the FIFO write
   selects, the FIFO read, the slip shifter and the gearbox took most of each lane, and the register block's 55-bit
   16-way read multiplexer took about 2,300 cells. Each of those multiplexers now takes its select and the complement
   from two separate registers, so a bit is one AND-OR cell, and the register read is an AND-OR of selects registered
   on reg_re_i. Placement then counted 21,851 instances, of which 1,866 were the buffers the flow puts on every port
   and 1,119 tap and end cells.

Async flops cost three instances each
   Each DFFASRHQNx1 brings a tie cell for its set pin and, with only an inverted output, often an inverter. With
   the receive write side, the synchronisers and every clk_i register reset asynchronously the placed netlist held
   1,260 inverters and 309 tie cells. Only the reset synchronisers, the receive write pointer, the gearbox's 2 GHz
   registers and the analog controls keep an asynchronous reset; the rest take synchronised resets. With the
   source and lane-register selects also registered one-hot, placement counts 21,033 instances (flow as
   configured), of which 209 DFFASRHQNx1, 4,698 DFFHQx4, 229 tie cells, 1,116 tap and end cells and 1,866 port
   buffers.

Receive clock trees read without parasitics
   On the first detailed route of the lean logic, reading the routed SPEF warned of 712 nets and 288 instance pins
   not found, all in the sixteen rx_word_clk trees, and 160 drivers reached some of their loads without
   parasitics. The tree builder names its buffers and nets after the root net, here a bit of the rx_word_clk_i bus
   (``clkbuf_0_rx_word_clk_i[0]``). write_spef escapes the brackets and read_spef then matches neither name. The
   flow now escapes those names as soon as the tree is built, and the flow bench fails when any driver but a
   dangling output lacks parasitics. With the trees' parasitics read, the worst hold slack of that route at the
   slow corner fell from 19.3 to 15.4 ps.

Derate read as 4.99%
   On the same route the derate read back at the fast corner was 4.99%. Its worst paths are reset paths of 14.8
   and 13.6 ps, and with arrivals printed to 1 fs the ratio of two such spans is up to 0.007% off. The spans are
   now printed in ps to six places, and both corners read 5.00%.

Flow time above the plan
   The lean logic (21,033 placed instances) went through the flow bench at four threads in 35.9 minutes of wall
   time and 124.9 CPU minutes, against the 21 to 26 minutes planned. Detailed routing took 27.4 of them. Its pin
   access took 2.6 minutes, its first iteration left 6,500 violations in 7.3 minutes, and the next three took 7.8,
   4.5 and 2.8 minutes to bring them to 20. Global routing took 3.6 minutes, 2.7 of them in pin access. The run
   needs more than the 60-minute time-out first given to the bench once it shares the machine with the
   transistor benches, so the bench now has 100 minutes. No flow setting was changed for it.

Bench time
----------

Capture windows closer to the last bit
   The capture runs now stop closer to the last bit: the slicer-side runs 0.25 ns after it instead of 0.5 ns, and the
   whole-path runs 1.1 ns after it instead of 1.5 ns. At tt every sampling edge that follows the last data change of
   a slicer-side run comes within 20 ps of the end of the bits, and the last word of a whole-path run changes 0.7 to
   0.8 ns after it. The bench refuses a run in which a slicer output or the retimed bit changes with no sampling edge
   after it inside the window. Read again over the waveforms of the 40 capture runs at tt from before the change,
   every margin of every run came out the same with the shorter windows. The capture runs take 7.7% fewer time points
   at tt (80,280 against 86,931 on the slicer side, 14,821 against 15,998 on the whole path), and the clock-path run
   is unchanged (7,062). The bench now prints the CPU seconds of its levels deck, its clock path (code sweep and
   clock-path run), its whole-path runs and its slicer-side runs. The model bench's block decks are unchanged.

   The tables compare both benches before and after, from ``signoff sim signoff/overtia.toml capture --corner tt``
   (and ``--corner ss``, ``--corner ff``) and ``signoff sim signoff/overtia.toml model --corner tt`` (and ss, ff),
   schematic blocks with model estimates for the budget. Every run, before and after, was made on the earlier
   rx_deskew behind eight spine buffers, so the tables compare the benches and not the design as built. The runs
   before are of commit 099da25 at tt. At ss and ff the only figures before are the clock extremes that the datasheet
   then gave (Receive capture) and what the README and ``signoff/pending`` then gave from the sign-off run of commit
   5fdc4a4 (worst setup and hold, margins, the ss early-side terms and CPU seconds, the last taken with three corners
   side by side); the rest of that run's output was not kept. No figure moved at tt, and at ss and ff every figure
   kept from before came out the same. Every run shared the machine with two other benches, so the CPU seconds of
   unchanged decks moved by up to 40% between runs (the model's delay deck took 232 and 167 CPU s at tt, its settling
   deck 30 and 41), more than the cut itself, and the time points are the firmer measure.

   The capture bench:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt before
        - tt after
        - ss before
        - ss after
        - ff before
        - ff after
      * - clock replica code
        - 28
        - 28
        - 
        - 41
        - 
        - 24
      * - code 4: ck high, shortest and longest (ps)
        - 59.9, 63.2
        - 59.9, 63.2
        - 55.6, 70.9
        - 55.6, 70.9
        - 57.8, 58.8
        - 57.8, 58.8
      * - code 4: ck period, shortest and longest (ps)
        - 123.2, 128.0
        - 123.2, 128.0
        - 118.6, 131.9
        - 118.6, 131.9
        - 124.4, 125.9
        - 124.4, 125.9
      * - code 4: ckb high, shortest and longest (ps)
        - 63.7, 66.6
        - 63.7, 66.6
        - 61.9, 71.3
        - 61.9, 71.3
        - 67.0, 67.9
        - 67.0, 67.9
      * - code 4: ckb rise after ck fall, ckb fall after ck rise (ps)
        - 0.5, 1.7
        - 0.5, 1.7
        - 
        - 0.7, 2.6
        - 
        - 0.5, 1.3
      * - code 4: clock edge (ps), periods read
        - 8.7, 23
        - 8.7, 23
        - 
        - 11.6, 23
        - 
        - 7.1, 23
      * - code 122: ck high, shortest and longest (ps)
        - 76.0, 79.7
        - 76.0, 79.7
        - 67.8, 82.0
        - 67.8, 82.0
        - 75.4, 76.5
        - 75.4, 76.5
      * - code 122: ck period, shortest and longest (ps)
        - 122.8, 127.2
        - 122.8, 127.2
        - 115.7, 131.5
        - 115.7, 131.5
        - 124.2, 125.8
        - 124.2, 125.8
      * - code 122: ckb high, shortest and longest (ps)
        - 46.6, 49.4
        - 46.6, 49.4
        - 46.1, 57.5
        - 46.1, 57.5
        - 49.4, 50.3
        - 49.4, 50.3
      * - code 122: ckb rise after ck fall, ckb fall after ck rise (ps)
        - 0.6, 1.7
        - 0.6, 1.7
        - 
        - 0.7, 2.6
        - 
        - 0.5, 1.3
      * - code 122: clock edge (ps), periods read
        - 8.6, 23
        - 8.6, 23
        - 
        - 11.6, 23
        - 
        - 7.0, 23
      * - slicer input common mode (V), small and large overdrive (mV)
        - 0.534, 20.0, 426.1
        - 0.534, 20.0, 426.1
        - 
        - 0.458, 20.0, 309.3
        - 
        - 0.582, 20.0, 512.0
      * - retime: setup, hold (ps)
        - 35.6, 55.3
        - 35.6, 55.3
        - 
        - 23.1, 50.0
        - 
        - 38.2, 57.7
      * - rank1 even: setup, hold (ps)
        - 43.0, 55.8
        - 43.0, 55.8
        - 
        - 32.6, 50.1
        - 
        - 48.1, 54.5
      * - rank1 odd: setup, hold (ps)
        - 28.3, 47.7
        - 28.3, 47.7
        - 
        - 16.4, 48.8
        - 
        - 36.2, 42.6
      * - rank2: setup, hold (ps)
        - 109.5, 124.5
        - 109.5, 124.5
        - 
        - 97.4, 92.1
        - 
        - 113.5, 118.9
      * - rank3: setup, hold (ps)
        - 234.1, 230.8
        - 234.1, 230.8
        - 
        - 215.9, 202.8
        - 
        - 238.8, 243.0
      * - word: setup, hold (ps)
        - 372.4, 505.0
        - 372.4, 505.0
        - 
        - 379.1, 475.0
        - 
        - 371.6, 515.8
      * - retime small: setup, hold (ps)
        - 35.6, 57.4
        - 35.6, 57.4
        - 
        - 23.1, 53.0
        - 
        - 38.2, 59.3
      * - retime large: setup, hold (ps)
        - 40.6, 55.3
        - 40.6, 55.3
        - 
        - 30.0, 50.0
        - 
        - 42.3, 57.7
      * - rank1 odd small: setup, hold (ps)
        - 28.3, 47.7
        - 28.3, 47.7
        - 
        - 16.4, 48.8
        - 
        - 36.2, 42.6
      * - rank1 odd large: setup, hold (ps)
        - 35.5, 58.1
        - 35.5, 58.1
        - 
        - 23.4, 52.9
        - 
        - 41.8, 56.3
      * - code4 short: setup, hold (ps)
        - 35.6, 47.7
        - 35.6, 47.7
        - 
        - 23.1, 48.8
        - 
        - 38.2, 42.6
      * - code4 long: setup, hold (ps)
        - 38.9, 59.1
        - 38.9, 59.1
        - 
        - 30.5, 64.0
        - 
        - 39.2, 55.4
      * - code122 short: setup, hold (ps)
        - 38.1, 61.9
        - 38.1, 61.9
        - 
        - 35.3, 60.3
        - 
        - 39.0, 59.7
      * - code122 long: setup, hold (ps)
        - 28.3, 55.3
        - 28.3, 55.3
        - 
        - 16.4, 50.0
        - 
        - 36.2, 57.7
      * - worst setup, worst hold (ps)
        - 28.3, 47.7
        - 28.3, 47.7
        - 16.4, 48.8
        - 16.4, 48.8
        - 36.2, 42.6
        - 36.2, 42.6
      * - CPU s: levels, clock path, whole path, slicer side
        - 
        - 2, 276, 364, 863
        - 
        - 1, 292, 433, 915
        - 
        - 2, 550, 436, 720
      * - CPU s of the bench (cpu_s)
        - 1,535
        - 1,506
        - 1,617
        - 1,642
        - 2,326
        - 1,708
      * - wall s of the bench on 2 workers (wall_s)
        - 944
        - 909
        - 
        - 971
        - 
        - 1,138
      * - time points of the capture runs: slicer side, whole path, clock path
        - 86,931, 15,998, 7,062
        - 80,280, 14,821, 7,062
        - 
        - 79,560, 14,680, 7,036
        - 
        - 127,478, 23,637, 12,094
      * - wall s of `signoff sim`
        - 945
        - 910
        - 
        - 972
        - 
        - 1,139

   The model bench, in the same runs:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt before
        - tt after
        - ss before
        - ss after
        - ff before
        - ff after
      * - search codes out of range, code reference
        - 0, 33
        - 0, 33
        - 
        - 0, 46
        - 
        - 0, 29
      * - replica step, mid level, mid level error (mV)
        - -13.15, 7.29, 97.52
        - -13.15, 7.29, 97.52
        - 
        - -9.00, 1.78, -4.31
        - 
        - -12.87, 3.30, 134.65
      * - levels low and high (mV), gain
        - -430.343, 249.874, 2.004
        - -430.343, 249.874, 2.004
        - 
        - -273.600, 285.792, 1.665
        - 
        - -472.083, 209.371, 1.943
      * - noise rms (mV)
        - 7.049
        - 7.049
        - 
        - 6.083
        - 
        - 6.458
      * - offsets even, odd, clock (mV)
        - -87.45, -56.92, -23.75
        - -87.45, -56.92, -23.75
        - 
        - -61.84, -41.61, -31.17
        - 
        - -88.83, -53.27, -3.96
      * - trip points even, odd, clock (mV), sensitivity (mV)
        - -15.924, -0.517, 34.534, 0.416
        - -15.924, -0.517, 34.534, 0.416
        - 
        - -14.254, 0.380, 12.979, 0.415
        - 
        - -16.651, -1.357, 47.941, 0.413
      * - data delay even, odd, pad to slicer (ps)
        - 67.57, 67.45, 10.02
        - 67.57, 67.45, 10.02
        - 
        - 78.75, 78.38, 13.40
        - 
        - 59.92, 59.68, 8.29
      * - ck delay at codes 0 and 127, ckb at code 0 (ps)
        - 396.45, 548.59, 395.76
        - 396.45, 548.59, 395.76
        - 
        - 513.40, 740.42, 507.47
        - 
        - 320.71, 431.55, 318.54
      * - duty ck, ckb
        - 0.5609, 0.4478
        - 0.5609, 0.4478
        - 
        - 0.5044, 0.5115
        - 
        - 0.5523, 0.4492
      * - drift for 10 C and 1% supply (ps)
        - 3.68, -4.33
        - 3.68, -4.33
        - 
        - 4.09, -6.37
        - 
        - 3.09, -2.92
      * - serializer and demux delay (ps)
        - 484.5, 1,914.1
        - 484.5, 1,914.1
        - 
        - 480.4, 1,928.5
        - 
        - 486.9, 1,907.3
      * - settling (ns), crosstalk peak (mV)
        - 2.867, 4.614
        - 2.867, 4.614
        - 
        - 4.123, 6.802
        - 
        - 2.039, 4.285
      * - clock jitter early, late, TIE p-p (ps)
        - 2.64, 1.80, 4.53
        - 2.64, 1.80, 4.53
        - 
        - 7.12, 5.50, 9.83
        - 
        - 1.66, 1.59, 3.37
      * - jitter edges read, jitter deck CPU s
        - 79, 267
        - 79, 204
        - -, 229
        - 79, 185
        - -, 382
        - 79, 353
      * - voltage margin (mV), timing margin (UI)
        - 109.14, 0.1336
        - 109.14, 0.1336
        - 84.3, -0.203
        - 84.33, -0.2032
        - 69.5, 0.183
        - 69.45, 0.1827
      * - ones side: worst case, residual, crosstalk, sensitivity, noise, margin (mV)
        - 169.49, -2.69, -7.69, -0.42, -49.55, 109.14
        - 169.49, -2.69, -7.69, -0.42, -49.55, 109.14
        - 
        - 138.32, -0.65, -10.16, -0.42, -42.76, 84.33
        - 
        - 121.63, -2.08, -4.29, -0.41, -45.40, 69.45
      * - zeros side: worst case, residual, crosstalk, sensitivity, noise, margin (mV)
        - 439.67, -10.46, -10.41, -0.42, -49.55, 368.83
        - 439.67, -10.46, -10.41, -0.42, -49.55, 368.83
        - 
        - 270.20, -8.35, -12.50, -0.42, -42.76, 206.18
        - 
        - 478.00, -10.79, -5.93, -0.41, -45.40, 415.47
      * - early side: half width, centring, deskew step, drift, duty, aperture, jitter, random, margin (ps)
        - 28.62, -0.10, -0.71, -8.01, -5.26, -2.50, -2.64, -5.23, 4.17
        - 28.62, -0.10, -0.71, -8.01, -5.26, -2.50, -2.64, -5.23, 4.17
        - 24.5, -, -, -10.5, -, -, -7.1, -6.1, -6.35
        - 24.51, -0.69, -0.99, -10.46, -2.96, -2.50, -7.12, -6.14, -6.35
        - 
        - 28.62, -0.06, -0.54, -6.01, -6.97, -2.50, -1.66, -5.17, 5.71
      * - late side: half width, centring, deskew step, drift, duty, aperture, jitter, random, margin (ps)
        - 28.62, -0.00, -0.71, -8.01, -5.26, -2.50, -1.80, -5.08, 5.26
        - 28.62, -0.00, -0.71, -8.01, -5.26, -2.50, -1.80, -5.08, 5.26
        - 
        - 24.51, -0.00, -0.99, -10.46, -2.96, -2.50, -5.50, -5.29, -3.20
        - 
        - 28.62, -0.00, -0.54, -6.01, -6.97, -2.50, -1.59, -5.06, 5.95
      * - blocks retried, transient operating points
        - 1, 0
        - 1, 0
        - 
        - 0, 0
        - 
        - 0, 0
      * - CPU s: delay, drift temp, drift supply
        - 232, 67, 100
        - 167, 62, 110
        - 
        - 157, 55, 47
        - 
        - 313, 102, 80
      * - CPU s: demux, ramp, settle, serializer
        - 74, 30, 30, 19
        - 53, 20, 41, 26
        - 
        - 46, 16, 23, 15
        - 
        - 85, 17, 40, 19
      * - CPU s: crosstalk left, right, rise, fall
        - 19, 16, 12, 7
        - 18, 19, 10, 11
        - 
        - 11, 14, 7, 5
        - 
        - 13, 11, 5, 6
      * - CPU s: dc nominal, dc seed, noise
        - 8, 2, 1
        - 6, 2, 1
        - 
        - 1, 2, 0
        - 
        - 1, 1, 1
      * - CPU s of the block decks (blocks_cpu_s)
        - 882
        - 749
        - 740
        - 583
        - 1,251
        - 1,047
      * - wall s of the block decks on 2 workers
        - 448
        - 384
        - 
        - 298
        - 
        - 533
      * - wall s of `signoff sim`
        - 450
        - 387
        - 
        - 300
        - 
        - 534

   Neither bench meets its budget. The capture bench's clock-path run alone takes 276 to 292 CPU s at tt and ss and
   550 at ff, where it takes 1 ps steps, and each of its 36 slicer-side runs needs its start-up, 16 bits at 20 mV and
   16 at the largest overdrive. In the runs before, the worst margin of some run came from the last bits at 20 mV and
   from the second half of the bits at the largest overdrive, and the worst hold (47.7 ps at tt) from the first rank
   1 edge after the dividers leave reset. Two seeds' paths in one deck cost 47% more than the two decks apart, and a
   4 ps step stalls at tt (design failures). The model's block decks took 583 CPU s at ss in this run against 740 in
   the sign-off run, with the same decks. At tt their jitter, delay and drift decks alone take 543 to 666 CPU s, and
   reading the jitter deck over fewer edges or the delay decks' first code earlier moves their figures.

Model bench's block decks cut before the balanced deskew line
   The delay decks carry rx_lane's loads on ck and ckb: both slicers, rx_retime's clock gates, the first divider and
   the lane's wire capacitance. One delay deck replaced two decks of five codes that each ran the 3 ns settling
   segment at code 64. Each later code is read over the last three of eight periods instead of ten, and the demux
   deck stops 2.3 ns after its falling step instead of 3 ns. Read from the earlier runs' waveforms, the phases after
   eight periods lie within 0.03 ps of those after ten at tt, ss and ff, and the demux delay read from a run cut 2.0
   ns after the fall is the same at every corner.

   The table compares the model bench before and after these changes, from ``signoff sim signoff/overtia.toml model
   --corner tt`` and ``--corner ss`` (schematic block decks, model figures), on a tree older than both the balanced
   rx_deskew and the wider spine. The runs before were made on the tree with the store removed, so every deck ran in
   the bench itself. The codes are those at which seed 1's chains cross their trip points in the search at the mid
   level.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt before
        - tt after
        - ss before
        - ss after
      * - voltage margin (mV)
        - 63.32
        - 63.32
        - 33.90
        - 33.90
      * - timing margin (UI)
        - 0.4724
        - 0.4721
        - 0.4209
        - 0.4111
      * - model eye at the level centre, height (mV) and width at the threshold (ps)
        - 277.41, 58.03
        - 277.41, 58.03
        - 141.64, 50.99
        - 141.64, 50.99
      * - search codes even, odd, clock
        - 25.79, 28.12, 30.64
        - 25.79, 28.12, 30.64
        - 38.93, 41.08, 42.34
        - 38.93, 41.08, 42.34
      * - data delay to the even slicer input (ps)
        - 67.46
        - 67.57
        - 78.64
        - 78.75
      * - ck delay at codes 0 and 127 (ps)
        - 394.17, 546.22
        - 396.16, 548.32
        - 510.01, 737.22
        - 513.05, 740.05
      * - ck duty cycle at code 64
        - 0.5626
        - 0.5620
        - 0.5062
        - 0.5055
      * - drift for 10 C and for 1% supply (ps)
        - 3.83, -4.10
        - 3.68, -4.34
        - 3.77, -6.32
        - 4.08, -6.38
      * - serializer and demux delay (ps)
        - 484.5, 1914.0
        - 484.5, 1914.0
        - 480.4, 1927.6
        - 480.4, 1928.4
      * - block decks' CPU time (s)
        - 577
        - 510
        - 497
        - 440
      * - block decks' wall time on 2 workers (s)
        - 295
        - 267
        - 255
        - 224

   The delays, duty cycle and drift moved because of the added clock loads, not because of the cheaper decks. The
   single delay deck without the added loads, run at tt on the same codes and mismatch table, gave every ck and ckb
   delay of the two decks before to within 0.01 ps and the same data delays and duty cycles. The eight-period
   segments and the shorter demux deck moved no printed figure by more than 0.02 ps at tt and ss. At ss the clock
   loads cost 0.6 ps of timing margin (duty-cycle term 0.24 ps, drift 0.37 ps), and the demux delay rose by 0.8 ps
   because the word register loads now scale with cscale. At ff the model bench after the changes gave a voltage
   margin of 28.68 mV and a timing margin of 0.5226 UI, and its block decks took 801 CPU s (348 in the delay deck,
   100 in the demux deck and 109 and 104 in the drift decks), above the 600 CPU s a corner that the architecture
   allows, because every transient at ff takes a 1 ps maximum step. An earlier ff run of the same decks before the
   eight-period segments took 763 CPU s.

   The machine was shared with other simulations while these runs were made, so the CPU time of a deck whose text did
   not change varied by up to a factor of two between runs (rise 6 and 11 s at tt, settling 18 to 31 s). The table
   gives each deck of the model bench at tt in CPU s, before the changes, with the single delay deck at ten periods a
   code and the clock loads, and after every change.

   .. list-table::
      :header-rows: 1

      * - deck
        - before
        - single delay deck
        - after
      * - delay (delay_low and delay_high before)
        - 147 + 146
        - 216
        - 190
      * - demux
        - 67
        - 70
        - 59
      * - drift_temp, drift_supply
        - 47, 54
        - 65, 59
        - 62, 69
      * - settle
        - 31
        - 18
        - 26
      * - ramp
        - 21
        - 19
        - 21
      * - serializer
        - 17
        - 17
        - 25
      * - crosstalk_left, crosstalk_right
        - 12, 15
        - 14, 11
        - 13, 16
      * - rise, fall
        - 7, 7
        - 6, 6
        - 11, 8
      * - dc_nominal, dc_seed, noise
        - 4, 1, 1
        - 4, 2, 1
        - 6, 2, 1
      * - total
        - 577
        - 507
        - 510

   ``signoff sim signoff/overtia.toml latency --corner ss`` ran its nine decks in 293 CPU s (189 s of wall time) and
   counted 3.83 word clocks from the transmit to the receive word register, as it did with ten periods a code (284
   CPU s).
