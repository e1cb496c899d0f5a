overtia datasheet
=================

overtia is one data lane and the clock lane of a 16-lane die-to-die group on a silicon interposer. Data runs at
16 Gb/s NRZ, single-ended, beside a forwarded 8 GHz half-rate clock. The circuits are ASAP7 transistors at 0.7 V.
Every figure below is from a schematic simulation in ngspice (no layout exists), and names the run that made it.

Operation
---------

The transmitter takes eight bits at 2 GHz (d0 to d7) and serialises them in three ranks of tx_mux2 clocked at 2, 4
and 8 GHz. The 4 and 2 GHz clocks come from two clk_div2 on the bench's 8 GHz I clock. Bits leave the pad in the
order d0 to d7. d0 to d7 must be stable from 190 to 270 ps after ck2 rises. The driver is an SST inverter of eight
slices, each a 150 ohm inverter and a 250 ohm resistor. mid sets half the slices high and half low, and oe low turns
every slice off.

The clock serialiser is a copy of the last two ranks. With run high it sends an 8 GHz clock whose edges leave with
the data transitions. With run low it stops low at a timed edge.

The receiver terminates the line in a shunt-feedback NMOS TIA. A PMOS current-source load and the active-bias sink
are mirrored from bias_gen, and stby cuts both to one tenth. M1's gate sits about 90 mV above the pad so that M1
still conducts in a zero. Each slicer phase compares the TIA output with a quarter-size replica through an NMOS
S2D pair, and the replica's 6-bit code is the offset trim. The slicers are StrongARM latches with SR outputs, even on
ck and odd on ckb. The even decision is retimed by rx_retime, a flip-flop on the falling edge of ck, because it
settles 13 to 20 ps after ck rises, when the first demux rank's clock also moves. The retimed even bit and the odd
bit each feed an rx_demux8. At the rising edge of ck1, q0 holds the first of each eight bits and q7 the last, and
the even bit precedes the odd bit of each pair.

The TIA's output at mid carries the line current that flows there through R_F, so each replica takes a quarter of
it from a copy of the transmitter at mid and the trace: one tx_driver slice device pulling up and one pulling down,
each through 334 ohm (the slice's 250 ohm and eight times the trace's 10.5 ohm), both cut in standby. The replica
code that matches the TIA at mid then lies between 29.3 and 36.8 over tt, ss and ff with rscale 0.8 to 1.2
(frontend bench, schematic, sign-off run of commit 7e1605b). The reference searches of 30 mismatch seeds end between codes 23 and 48 at tt and ss with
rscale 0.8 to 1.2 and at ff with rscale 0.8 (Slicer offset). The TIA alone still sets the front end's mid-level
operating point, so R_in moves with corner and rscale (Block figures).

The clock lane receives the forwarded clock with a copy of the front end, converts it to rail swing in rx_clk2cmos
and drives a spine loaded by one real lane and fifteen lumped lane inputs (132 fF at tt). Two predriving and 24
driving clk_buf keep the spine at full swing at ss. Eight drivers left it between 0 and 0.54 V at ss, which cut
the first high pulse after a rest to 28 ps at ck (design failures). Each lane buffers the spine, delays it in
rx_deskew and splits it into ck and ckb. Three clk_div2 give the 4, 2 and 1 GHz clocks for the demux. The first
inverter of rx_clk2cmos (2 fins up, 3 down) trips at the centre of its amplifier's output for a 50% duty cycle, and
rx_clk2cmos holds its output low while hold or stby is high.

rx_deskew is a line of 64 inverters of 3 fins, its second and third of 6 fins, each node loaded by switched
capacitors behind balanced transmission gates. The logic decodes the code (overtia_deskew_lines) and drives the
line's 36 switch lines, each with its complement. The upper code bits select a thermometer of 15 groups, each of
four two-unit loads on four neighbouring nodes, and the lower bits switch one, two and four units on the first four
nodes. Group 15 sits next to the binary loads and group 1 next to the output. Every bit loads a node that the rising
output edge pulls up and one that it pulls down, and every gate passes both edges alike, so rising and falling
delays grow together with code. Bits 0 and 1 each take two cells on the nodes behind the 6-fin stages, where a cell
weighs about half, and bit 2 two two-unit cells of 0.45 fF on the first and fourth nodes. A skewed pair of stages at
the input widens high pulses by about 10 ps and the output stages take it back, so a short pulse crosses the loaded
nodes wide enough to survive. The shortest pulse at ck over the wake bench's stops and restarts at ss and code 127
is 57.6 ps, against 37.5 ps allowed (Wake).

Slice ports
-----------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - d0 to d7
     - in
     - transmit bits at 2 GHz, d0 sent first
   * - ck8, ck8b
     - in
     - 8 GHz transmit clock and its complement
   * - run
     - in
     - clock lane runs while high, stops low while low
   * - rb_tx, rb_rx
     - in
     - transmit and receive divider resets, active low
   * - mid_data, oe_data, mid_clock, oe_clock
     - in
     - driver mid level and output enable
   * - data_pad, clock_pad
     - out
     - transmit pads
   * - data_in, clock_in
     - in
     - receive pads
   * - stby, hold
     - in
     - analog standby, rx_clk2cmos hold
   * - codee5 to codee0, codeo5 to codeo0, codec5 to codec0
     - in
     - replica codes of the even, odd and clock slicers
   * - deskew_t1, deskew_t1b to deskew_t15b, deskew_code2, deskew_code2b to deskew_code0b
     - in
     - rx_deskew switch lines from the logic (deskew_lines_o)
   * - even0 to even7, odd0 to odd7, ck1, ck1b
     - out
     - demux outputs and the lane word clock
   * - vdd_driver, vdd_serializer, vdd_front, vdd_slicers, vdd_demux, vdd_clocking, vdd_bias
     - supply
     - data lane supply groups
   * - vdd_clock_driver, vdd_clock_receiver
     - supply
     - clock lane supply groups, shared by 16 lanes

Group logic
-----------

The logic of a group is ``overtia_group`` in ``rtl/``, written in SystemVerilog. It serves sixteen data lanes and
the clock lane, trains the receive codes, moves user words, and puts the slice into idle and back. The register map
and the status codes are defined once in ``overtia_pkg``, which the testbench reads as well.

.. list-table::
   :header-rows: 1

   * - clock
     - frequency
     - use
   * - clk_i
     - 1 GHz
     - word clock of the logic, registers and user data
   * - clk_2g_i
     - 2 GHz, rises with every clk_i rise
     - transmit bits and driver controls
   * - rx_word_clk_i[i]
     - 1 GHz, any phase
     - lane i's divided forwarded clock, receive word register

Each lane loads a transmit word register every word clock with user data, its phase of the group's PRBS
generator, the alignment marker or zero filler. The gearbox starts every word at the 2 GHz edge in the middle of the word clock and sends
bits 7 to 0 of the word first, bit 0 first on the line. clock_run_o, tx_mid_o, tx_oe_o, clock_mid_o and clock_oe_o
change at that same edge, so the forwarded clock starts and stops at word boundaries. The path from clk_i to clk_2g_i
is timed as a synchronous path, and both clocks must rise together.

Each lane registers rx_word_i on its rx_word_clk_i and writes the word into a 4-word FIFO whose write pointer, a
one-hot ring reset asynchronously, crosses into clk_i in Gray code through a synchroniser. Until the FIFO locks, its read pointer follows the
synchronised write pointer and reads the entry written one to two word clocks earlier. The FIFO locks when the
clock starts in step 3, and after that the read pointer only counts, so a late synchroniser sample can never
repeat or drop a word. It stops for exactly the word clocks that the clock lane is stopped in idle. The read offset
(0 or 1) reads one entry further back. The word delivered on rx_data_o is taken from the last two FIFO words at the
lane's bit slip (0 to 15). A new slip takes effect one word clock after it is set. The PRBS checker reads the FIFO
words before the slip, and the slicer search counts bit 0 of each word as an even sample and bit 1 as an odd one.

PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1. One generator serves the group, and each lane sends the XOR
of two taps of its history, which is the same sequence at a phase of its own. Neighbouring lanes are at least 52
bits apart in PRBS7, so they never switch together during training. Each lane's checker predicts every bit from the
bits it has received, so it needs no seed and works at any phase. It reports nothing until three words have passed
since its FIFO locked, and it flags each word that holds an error.

The FIFO entries, the word and read stages, the slip stages and the gearbox's bit registers carry no reset, and
every output they reach is held at zero until the lane's FIFO has locked or a transmit source is chosen. Every
register whose next value depends on its own is reset, most of them synchronously from rst_ni through a reset
synchroniser, so clk_i must run while rst_ni is low.

Registers
~~~~~~~~~

Addresses are 32-bit word addresses on reg_addr_i. reg_re_i selects the addressed register, and reg_rdata_o shows
its present value from the next cycle until the next read. A
write is refused when any field of the register would take a value outside its legal range, or when the address is
read-only or unused. A refused write changes nothing and sets Refused, which a write of Clear resets. Bits not listed
read as zero. Lane fields repeat for lanes 0 to 15 at consecutive addresses.

.. list-table::
   :header-rows: 1

   * - field
     - address
     - bits
     - reset
     - legal range
     - access
   * - Train
     - 0
     - 0
     - 0
     -
     - w1
   * - Sleep
     - 0
     - 1
     - 0
     - 0 to 1
     - rw
   * - Pattern
     - 0
     - 5:4
     - 0
     - 0 to 2
     - rw
   * - Clear
     - 0
     - 8
     - 0
     -
     - w1
   * - CurrentStep
     - 1
     - 3:0
     - 0
     -
     - ro
   * - Busy
     - 1
     - 4
     - 1
     -
     - ro
   * - Done
     - 1
     - 5
     - 0
     -
     - ro
   * - Failed
     - 1
     - 6
     - 0
     -
     - ro
   * - Refused
     - 1
     - 7
     - 0
     -
     - ro
   * - Reason
     - 1
     - 10:8
     - 0
     -
     - ro
   * - FailStep
     - 1
     - 15:12
     - 0
     -
     - ro
   * - FailSlicer
     - 1
     - 17:16
     - 3
     -
     - ro
   * - FailLane
     - 1
     - 24:20
     - 31
     -
     - ro
   * - Settle
     - 2
     - 15:0
     - 12
     - 1 to 4095
     - rw
   * - CodeClock
     - 3
     - 7:0
     - 32
     - 0 to 63
     - rw
   * - DcClock
     - 3
     - 15:8
     - 32
     - 0 to 63
     - rw
   * - Latency
     - 4
     - 4:0
     - 0
     -
     - ro
   * - CodeEven
     - 16 + lane
     - 7:0
     - 32
     - 0 to 63
     - rw
   * - CodeOdd
     - 16 + lane
     - 15:8
     - 32
     - 0 to 63
     - rw
   * - Deskew
     - 16 + lane
     - 23:16
     - 64
     - 0 to 127
     - rw
   * - DcCode
     - 16 + lane
     - 31:24
     - 32
     - 0 to 63
     - rw
   * - Slip
     - 32 + lane
     - 3:0
     - 0
     -
     - ro
   * - ReadOffset
     - 32 + lane
     - 4
     - 0
     -
     - ro
   * - Locked
     - 32 + lane
     - 8
     - 0
     -
     - ro
   * - Errors
     - 48 + lane
     - 23:0
     - 0
     -
     - ro

Access w1 means that writing a one acts once and the field reads as zero. Train starts training from step 1 in any
state. Sleep set enters idle from data, and Sleep cleared wakes the slice. Pattern selects user data (0), PRBS7 (1)
or PRBS31 (2) while data flows. Clear resets Refused and every error count. Settle is the bias settling time in word
clocks, used in step 1 and at wake. Its reset value of 12 is the settling allowance of the wake budget, and it must
cover the settling from standby at the slow corner (1.5 ns for the TIA at tt). Latency is the number of word clocks
from the transmit word register to the aligned receive word, found in step 5. Locked shows that the lane's FIFO has
seen its word clock and holds its read pointer. Errors counts the words in which the checker found an error,
saturating, while a PRBS pattern flows and once 8 words plus the latency have passed since the pattern changed.
During the slicer search of training the lane's counter counts slicer samples instead, and Clear does not reset it
there. Writes to the lane registers, from the bus or from training, take effect one word clock after they are made.

DcClock and DcCode are reserved for a held DC point code of each front end. They are kept through idle like every
other code and drive nothing yet.

.. list-table::
   :header-rows: 1

   * - CurrentStep, FailStep
     - step
   * - 0
     - reset
   * - 1 to 5
     - training steps 1 to 5 (table below)
   * - 6
     - data
   * - 7
     - idle entry
   * - 8
     - idle
   * - 9
     - wake
   * - 10
     - DC point (reserved)
   * - 11
     - failed

.. list-table::
   :header-rows: 1

   * - Reason
     - meaning
   * - 0
     - none
   * - 1
     - time-out of the step
   * - 2
     - search out of range
   * - 3
     - no eye in the deskew sweep
   * - 4
     - word alignment failed

FailSlicer is 0 for even, 1 for odd, 2 for the clock slicer and 3 for none. FailLane is the lane number, 16 for
the clock lane and 31 when no lane is at fault.

Training
~~~~~~~~

Training runs after reset and whenever Train is written. Every code change, bias-on and clock start is followed by 8
discarded words, because the demux, word register and FIFO still hold words from before. A decision is the majority
of 64 samples, and a slicer decision of 1 means that the replica code is too high, so that search step clears the
code bit. A binary search is out of range only when it ends at code 0 with the decision there still 1, or at code 63
with the decision there still 0. The end code is measured once more to find this. Each step has a time-out counted
from its first word clock. A time-out, a search out of range, a sweep with no eye or a failed alignment ends training
at once with Failed, Reason, FailStep, FailSlicer and FailLane set, and the drivers and codes stay as they were.

.. list-table::
   :header-rows: 1

   * - step
     - action
     - word clocks (Settle 12)
     - time-out (word clocks)
   * - 1 bias
     - standby off, every driver on at mid level, receive dividers in reset, hold asserted. Wait Settle, discard 8,
       release hold.
     - 20
     - 8192
   * - 10 DC point
     - reserved for the held DC point code, passes in one word clock
     - 1
     - 64
   * - 2 clock reference
     - binary search of CodeClock on the synchronised clock_static_i, clock driver at mid level
     - 511
     - 1024
   * - 3 slicer search
     - clock lane low for 8 words, dividers out of reset, clock started and every FIFO locked, then all 32 slicer
       codes searched at once, each decision over 64 words of one sample a slicer
     - about 600
     - 1024
   * - 4 deskew sweep
     - PRBS7 on every lane for 32 words, then each Deskew code from 0 to 127 for 64 counted words. Among the
       error-free runs with errors at both ends, the centre of the first one at least three quarters as wide as the
       widest is taken (the lower middle code of an even run), in a second pass over the codes where the first
       cannot tell. A widest run shorter than 8 codes is no eye.
     - about 9400, twice that with the second pass
     - 20480
   * - 5 word alignment
     - marker on every lane. Each lane tries slips 0 to 15 in turn for eight words each and keeps the first that
       shows the marker in four words running. The word number of the marker sets each read offset to the latest lane, then
       8 words are checked.
     - about 40
     - 512

The sweep prefers the first eye to the widest one because eyes repeat every UI with the same width in time, and a
code step that varies along the line would otherwise let lanes settle on eyes several UI apart, more than the read
offset can absorb. In its first pass each lane keeps its widest run and a candidate, the first run at least three
quarters as wide as the widest so far. When a wider run drops the candidate and a run between the two was passed
over, the kept run is not known, and the lane is marked uncertain. A second pass then starts at the earliest
dropped candidate and keeps, in each uncertain lane, the first run at least three quarters of that lane's widest.
With runs of 16, 19 and 24 codes the second pass keeps the 19, and with 16, 19 and 21 the first pass keeps the 16
(logic bench cases ``test_runs_16_19_24`` and ``test_runs_16_19_21``). The lanes' sweep states share one update
circuit, which each lane passes once in the 16 word clocks after each code while the next code is discarded.

The sweep accepts only a run with errors at both ends, so the line's range must hold a whole eye after the first
error band wherever that band falls, which is about two UI and two steps. The logic bench sweeps the starting phase
of the group over one UI in 32 skews of 1.95 ps at each corner's line and eye width, sixteen lanes at a training. The
line is straight at the corner's mean step (range over 127 codes), and the model's first-order edges are set to the
corner's eye width at the threshold. A trained lane passes when its sampling point lies within two of the corner's
largest steps of the centre of the eye that the rule takes on the model's noiseless eyes. The table gives the
figures of the logic bench on the model. The line figures are from ``signoff sim signoff/overtia.toml deskew
--corner X`` on commit 605f9b6 (each code held), and the eye widths are from the lane bench in the sign-off run of
commit 5e93e73.

.. list-table::
   :header-rows: 1

   * - line and result
     - tt
     - ss
     - ff
   * - range (ps), deskew bench
     - 194.9
     - 294.7
     - 135.9
   * - largest step (ps), deskew bench
     - 1.90
     - 3.17
     - 1.36
   * - eye width at the threshold (UI), lane bench
     - 0.899
     - 0.754
     - 0.941
   * - skews trained of 32
     - 32
     - 32
     - 32

Every skew trains at every corner, and the ff sweep is no longer a listed miss. On the earlier line, whose range at
ff was 109.9 ps, the ff skews from 27.34 to 37.11 ps (skew 0 being the model's nominal phase) found no eye (design
failures, Deskew sweep finds no eye at ff). A further case trains the group on a
line of three straight sections stepping 2.9, 2.32 and 1.93 ps a code, whose error-free runs measure about 20, 26 and
30 codes, and checks that every lane takes the centre of the second run.

The marker word carries ones in bits 7 to 0, a zero in bit 8, the low six bits of the transmit word count in bits
14 to 9 and a zero in bit 15. Its eight ones are the only such run in the marker stream, so they fix the slip, and the
count tells which transmit word arrived. Lanes whose latency differs by one word clock are brought to the latest with
a read offset of 1. A larger spread fails the step.

Idle and wake
~~~~~~~~~~~~~

Idle is entered from data when Sleep is set. tx_ready_o falls, zero filler marked not valid is sent with the clock
running until every valid word has left rx_data_o, and then the clock lane stops at a word boundary. After 8 more
words hold_o is asserted, 2 words later every driver turns off, and 2 words after that stby_o is asserted. Every
code, the receive divider state and the FIFO pointers are kept. The whole entry has a time-out of 256 word clocks.

Wake starts when Sleep is cleared. stby_o falls and the drivers turn on with the clock lane low and the data lanes
sending zeros. After Settle word clocks hold_o is released, one word later the clock restarts at a word boundary,
and 2 words later tx_ready_o rises. No training runs. The wake has a time-out of 8192 word clocks.

Flow
~~~~

``overtia_group`` is placed and routed on ASAP7 by the stock OpenROAD flow scripts, set up in ``flow/config.mk``
and constrained by ``flow/overtia_group.sdc``, whose times are in ps and loads in fF. ``flow/run.py`` is the flow
bench, run by ``signoff run`` in ``make check`` and alone by ``make flow``. It runs the flow at four threads in the
run's own folder (``build/flow`` by hand) and times the routed design, one corner at a time, in OpenSTA sessions of
its own on parasitics extracted by OpenRCX, because one session that holds both corners mixes their clock
latencies. Synthesis maps onto the slow corner's super-low threshold cells, and the adders are left to ABC rather than
mapped onto the kit's full-adder cells. The flow repairs setup and hold at the slow and fast corners, with 10 ps of
setup and 10 ps of hold margin, and the repair after clock tree synthesis runs once the SDC has been read again on
the built tree. The clock tree builder names the receive trees' buffers and nets after a bit of the rx_word_clk_i
bus, with bare brackets that the parasitics reader does not match, so the flow escapes those names once the tree
is built.

.. list-table::
   :header-rows: 1

   * - clock
     - source
     - period
     - relation
   * - clk_word
     - clk_i
     - 1000 ps
     -
   * - clk_2g
     - clk_2g_i
     - 500 ps
     - rises with clk_word, paths between them timed as synchronous
   * - rx_word_clk_0 to rx_word_clk_15
     - rx_word_clk_i[0] to rx_word_clk_i[15]
     - 1000 ps
     - mesochronous to clk_word

Every clock carries 20 ps of setup and 10 ps of hold uncertainty, and every delay is derated by 5% early and late.
Into clk_word each lane sends only its FIFO's Gray write pointer, into the synchroniser, and the FIFO entries, which
are read one to two word clocks after they are written. Out of clk_word only rst_ni reaches the lane, at its reset
synchroniser. These crossings are bounded at 800 ps without clock latency and have no hold check.

.. list-table::
   :header-rows: 1

   * - ports
     - clock
     - delay, max and min (ps)
   * - rst_ni, reg_we_i, reg_re_i, reg_addr_i, reg_wdata_i, tx_data_i, clock_static_i (inputs)
     - clk_word, from the mean clock arrival at the registers
     - 200, 50
   * - reg_rdata_o, tx_ready_o, rx_data_o, rx_valid_o, stby_o, hold_o, rx_reset_no, code_even_o, code_odd_o,
       code_clock_o, deskew_o, deskew_lines_o (outputs)
     - clk_word, from the mean clock arrival at the registers
     - 200, 0
   * - tx_bits_o, clock_run_o, tx_mid_o, tx_oe_o, clock_mid_o, clock_oe_o (outputs)
     - clk_2g, from the mean clock arrival at the registers
     - 100, 0
   * - rx_word_i, 16 bits for lane i (inputs)
     - rx_word_clk_i, from the pin
     - 200, 50

Every input is driven by BUFx2 and every output loaded with 2 fF. The bench first times the synthesised netlist at
the slow and then the fast corner and stops before the floorplan at the first miss. It requires that the timer sees
exactly these 18 clocks by name, source pin and period, that check_setup (with -no_input_delay and -no_output_delay)
finds no unclocked register, unconstrained endpoint, port without a delay, combinational loop or register with
several clocks, and that each corner loaded its own Liberty files (the slow corner's SS files, the fast corner's FF
files, each of the five cell groups). Where one of these fails, every figure of the bench is printed as failed. The
routed design passes the same checks at each corner, and the bench fails if any driver but a dangling output lacks
parasitics. The derate figure is measured: the worst register-to-register path of each side is timed again with the
derate removed, through the same pins to the same edge, and the ratio of the two arrivals is the derate applied.

The figures below are from the flow bench in the sign-off run named in the README (routed layout with extracted
parasitics).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - worst setup slack (ns)
     - +0.0472
     - +0.1727
     - at least 0
   * - worst hold slack (ns)
     - +0.0120
     - +0.0074
     - at least 0
   * - derate read back, early and late (%)
     - 5.00
     - 5.00
     - at least 5
   * - detailed-route violations
     - 0
     -
     - 0

The routed design holds 21,033 instances after placement and 22,795 after routing, besides 30,733 fill cells, in
which synthesis maps 4,698 registers without a reset or with a synchronous one onto DFFHQx4 and 209 with an
asynchronous reset onto DFFASRHQNx1. The whole flow took 21.9 minutes at four threads and 8.1 GB of peak memory, 15.1 minutes of it in
detailed routing.

Block figures
-------------

Block figures come from the block testbenches in ``benches/`` at the corner named, without mismatch (schematic).
The transmitter, slicer, demux, front-end and return-loss figures are from ``signoff sim signoff/overtia.toml tx``
(``slicer``, ``demux``, ``frontend``, ``rx_ac``) ``--corner tt`` (``ss``, ``ff``), each corner at its own rscale. The transmitter deck sends four words (all ones, all zeros, 10101010 and
10011101) through tx_serializer and tx_driver into 150 fF and 45 ohm to 0.35 V, and the clock serializer with its own
driver beside it. The slicer deck makes seven decisions of plus or minus 20 mV at a 0.5 V common mode on ck from
clk_split. The demux deck clocks rx_demux8 from clk_split and three clk_div2 at 8 Gb/s and compares three words with
the bits sent. The front-end deck drives the pad from tx_driver through the trace's 10.5 ohm, the source that the
replicas' line copy follows, and its figures are of commit 7e1605b.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - run
   * - transmit pad bits wrong, of 32
     - 0
     - 0
     - 0
     - ``tx``
   * - driver line current, one and zero (mA), 45 ohm load at 0.35 V
     - 3.68, -3.66
     - 2.62, -2.95
     - 5.14, -4.59
     - ``tx``
   * - pad swing (mV)
     - 331
     - 301
     - 350
     - ``tx``
   * - pad edge, 20 to 80% of the swing, rising and falling (ps)
     - 7.1, 7.0
     - 10.2, 10.2
     - 5.3, 5.0
     - ``tx``
   * - seventh ck8 rise to d0 at the pad (ps)
     - 52.8
     - 67.9
     - 44.0
     - ``tx``
   * - clock pad to data pad skew (ps)
     - 0.60
     - 0.76
     - 0.49
     - ``tx``
   * - power of the data driver, data serializer, clock serializer and driver (uW)
     - 1592, 69, 1836
     - 1102, 58, 1305
     - 2301, 87, 2613
     - ``tx``
   * - R_in (ohm)
     - 44.6
     - 66.4
     - 37.2
     - ``frontend``
   * - return loss, worst from 10 MHz to 8 GHz, 150 fF pad (dB)
     - 21.6
     - 10.9
     - 16.2
     - ``rx_ac``
   * - M1 current at mid, one, zero (mA)
     - 8.03, 11.10, 2.79
     - 6.74, 9.40, 2.59
     - 10.72, 14.44, 4.08
     - ``frontend``
   * - S2D gain at 8 GHz
     - 2.97
     - 2.83
     - 2.91
     - ``frontend``
   * - replica step, pad-referred (mV)
     - 1.90
     - 2.15
     - 1.97
     - ``frontend``
   * - replica code that matches the TIA at mid, no mismatch
     - 29.7
     - 33.2
     - 29.8
     - ``frontend``
   * - slicer wrong decisions, of 7
     - 0
     - 0
     - 0
     - ``slicer``
   * - slicer resolve time at 0.5 V common mode, rising and falling q (ps)
     - 17.8, 28.5
     - 25.1, 41.6
     - 13.6, 21.0
     - ``slicer``
   * - slicer power (uW)
     - 10.7
     - 9.7
     - 12.4
     - ``slicer``
   * - demux bit order, q0 oldest (1 when one word lag matches all 24 outputs)
     - 1
     - 1
     - 1
     - ``demux``
   * - demux lag of q0 at the ck1 rising edge (bits)
     - 14
     - 14
     - 14
     - ``demux``
   * - demux power (uW)
     - 25.6
     - 22.8
     - 30.9
     - ``demux``
   * - deskew delay at code 0, rising and falling output (ps)
     - 238.59, 238.95
     - 314.51, 315.48
     - 194.08, 194.22
     - ``deskew``
   * - deskew range over 128 codes, rising and falling output (ps)
     - 195.32, 194.87
     - 294.73, 296.54
     - 136.22, 135.87
     - ``deskew``
   * - deskew largest step over 128 codes, each held (ps)
     - 1.90
     - 3.17
     - 1.36
     - ``deskew``
   * - deskew smallest step over 128 codes, each held (ps)
     - 0.71
     - 0.90
     - 0.45
     - ``deskew``
   * - deskew range less two UI and two largest steps (ps)
     - 66.1
     - 163.4
     - 8.2
     - ``deskew``
   * - clock pad to ck at deskew codes 0, 64, 127 (ps)
     - 340.9, 437.8, 533.7
     - 446.0, 594.4, 740.5
     - 274.7, 343.4, 410.8
     - ``deskew``
   * - clock pad to ckb at deskew codes 0, 64, 127 (ps)
     - 339.1, 435.3, 531.6
     - 447.6, 595.0, 742.1
     - 270.8, 338.9, 406.7
     - ``deskew``
   * - ck-to-ckb spacing error at deskew codes 0, 64, 127 (ps)
     - -1.8, -2.5, -2.1
     - 1.6, 0.6, 1.6
     - -3.9, -4.5, -4.2
     - ``deskew``
   * - data pad to even slicer input (ps)
     - 12.0
     - 13.2
     - 10.6
     - ``deskew``

The deskew figures come from the deskew bench (``benches/deskew.py``, schematic, no mismatch). It runs rx_deskew at
8 GHz with the lane's clk_buf in front and clk_split, both slicers, the even rx_retime and the first clk_div2 behind
it, in one run for each thermometer group. Each run starts from the operating point at the group's first code and
steps the binary bits through the others, each code held for 3.5 periods from 35 ps before a clock edge leaves the
source. The first edge of each direction after a change is left out, because a load just switched in starts from
its holder's vdd. The next two edges of each direction that enter at the code and pass the binary loads before the
next change are timed from the buffered clock to the line output at half the supply, they must agree within
0.05 ps (``settle_spread_ps`` prints the largest difference, 0.02 to 0.05 ps), and a code's delay is the later of
them, the delay of the code held. The largest step is the largest change between neighbouring codes of either
output edge, and the range is the smaller of the two edges' ranges. The sweep range margin is the range less two
UI and two largest steps, which the training sweep needs to find an eye with errors at both ends at any lane skew.
One further run drives both interposer traces and times the receive pads against the slicer clock pins at codes 0,
64 and 127 and against the even slicer input, with every replica code at the mid level, at the time step of the
model's delay deck and the lane (2 ps at tt and ss, 1 ps at ff). The spacing error is the delay from the falling
clock pad edge to ckb less that from the rising edge to ck, the ck-to-ckb spacing less half a period. The figures
are from ``signoff sim signoff/overtia.toml deskew --corner X`` on commit 605f9b6, which took 357, 333 and 379 CPU s
at tt, ss and ff (of them 28, 25 and 47 in the anchor run).

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, with
``signoff sim signoff/overtia.toml BENCH --corner X --at temp=T --at vdd=V --at cscale=C`` (schematic, no mismatch).
The frontend and rx_ac benches sweep rscale 0.8, 1.0 and 1.2 at each crossing themselves. The frontend figures are
judged against the project's own rows for R_in (36 to 54 ohm), the mid-level replica code (24 to 40) and M1's
current in a zero (at least 1 mA), and their figures are of commit 7e1605b, whose frontend deck drives the pad
from tx_driver through the trace's 10.5 ohm. The return-loss figures are of the earlier tree. The wake runs were
made on the front end of the replica-bias attempt (design failures), which the rx_deskew edge count does not depend on. The offset bench's crossings were run on that front
end as well and are not repeated here.

.. list-table::
   :header-rows: 1

   * - crossing
     - benches
     - figures
     - result
   * - ss, 0 C
     - tx, demux, slicer
     - 0 wrong bits, order found, 0 wrong decisions
     - pass
   * - ss, 0 C
     - frontend, rx_ac
     - R_in 47.3 to 49.3 ohm, centre 28.4 to 31.3, M1 in a zero 1.32 mA at rscale 1.2, return loss 15.1 dB
     - pass
   * - ss, 0 C
     - ``deskew``
     - largest step 2.89 ps, range 284.1 ps
     - pass
   * - ss, 0 C
     - ``wake``
     - 33 of 34 cycles reach ck, 7 runts
     - edge count missed
   * - ff, 105 C, 0.665 V
     - tx, demux, slicer
     - 0 wrong bits, order found, 0 wrong decisions
     - pass
   * - ff, 105 C, 0.665 V
     - frontend, rx_ac
     - R_in 45.4 to 61.3 ohm, centre 31.6 to 33.6, M1 in a zero 3.90 mA, return loss 13.2 dB
     - return loss, centre and M1 in a zero met; R_in missed at rscale 1.2
   * - ff, 105 C, 0.665 V
     - ``wake``
     - 34 of 34 cycles, wake 22 word clocks
     - pass
   * - tt, ss, ff with rscale and cscale 0.8
     - tx, demux, slicer
     - 0 wrong bits, order found, 0 wrong decisions
     - pass
   * - tt, ss, ff with rscale and cscale 0.8
     - ``rx_ac``
     - return loss 16.5, 12.5 and 11.9 dB or more
     - pass
   * - tt, ss, ff with rscale and cscale 0.8
     - ``wake``
     - tt and ff 34 of 34 cycles, ss 30 of 32 with 6 runts
     - edge count missed at ss
   * - tt, ss, ff with rscale and cscale 1.2
     - tx, demux, slicer
     - 0 wrong bits, order found, 0 wrong decisions
     - pass
   * - tt, ss, ff with rscale and cscale 1.2
     - ``rx_ac``
     - return loss 14.6, 10.9 and 10.5 dB or more
     - pass
   * - tt, ss, ff with rscale and cscale 1.2
     - ``wake``
     - tt and ff 34 of 34 cycles, wake 19 and 23 word clocks
     - pass

The deskew bench, at about 20 CPU minutes a run, was run at ss and 0 C only. At ss the frontend rows miss at every
corner, not only at the crossings, and stand in ``signoff/pending``. The crossings were run on rx_deskew with
NMOS-switched loads, which dropped pulses after a clock restart at ss in the plain corner too. The wake and deskew
crossings have not been run again on the transmission-gate loads that cured it. The slicer held its previous decision at
ff and 105 C before the SR latch was mended (design failures), and that case is kept as the project's row
slicer_decisions_ff_range.

Lane results
------------

The lane bench first runs the model bench's block simulations at the corner, trains the group on the link model
with the logic in Icarus, and takes lane 0's replica and deskew codes from the logic. It then runs the whole
transistor slice with those codes and mismatch seed 1 through both interposer traces, with independent PRBS on the
neighbours. The figures are from the lane bench in the sign-off run (``signoff run signoff/overtia.toml``) of
commit d783532 (schematic, transistors). The eye width and the edge distances are taken at each slicer's own trip
point (Link budget), and the height is the inner opening at the best phase.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - replica codes, even, odd, clock (trained)
     - 25, 29, 33
     - 28, 31, 33
     - 25, 30, 35
   * - deskew code (trained)
     - 52
     - 16
     - 76
   * - bits compared, errors
     - 140, 0
     - 139, 0
     - 139, 0
   * - eye height (mV), width at the threshold (UI)
     - 582.9, 0.921
     - 531.4, 0.768
     - 576.6, 0.967
   * - ones above, zeros below the threshold (mV)
     - 175.2, 391.2
     - 221.2, 285.5
     - 148.5, 393.6
   * - sampling point to eye edges, left and right (ps)
     - 27.2, 29.6
     - 21.0, 24.7
     - 27.9, 29.2
   * - model error against the transistor eye (%)
     - 15.8
     - 10.5
     - 17.8
   * - energy (pJ/bit)
     - 0.772
     - 0.659
     - 1.041

The eye is not centred on the reference. At tt the ones lie at +175 mV or more and the zeros at -391 mV or less at
the slicer input, because the TIA is not linear between its two levels, so the voltage margin to the reference is
the smaller side. Energy is held at tt. The ff lane draws 1.041 pJ/bit, because the class-A front end and the
replicas' line copies take more current on the fast process.

Power by supply group at tt, over the compared bits (the clock lane's groups are shared by 16 lanes, and one
sixteenth of each counts in the energy):

.. list-table::
   :header-rows: 1

   * - group
     - power (mW)
   * - driver
     - 1.393
   * - serialiser
     - 0.076
   * - receiver front end (TIA, replicas with their line copies, S2D)
     - 9.651
   * - slicers
     - 0.018
   * - demux
     - 0.056
   * - lane clocking
     - 0.322
   * - bias
     - 0.200
   * - clock driver (whole)
     - 1.903
   * - clock receiver and spine (whole)
     - 8.149

Each replica's line copy draws about 0.72 mA (0.50 mW) at tt, read from a DC operating point of rx_frontend with
tx_driver and the trace's 10.5 ohm run by hand outside the benches (schematic).

Energy over mismatch
~~~~~~~~~~~~~~~~~~~~

The energy row is made at mismatch seed 1 alone. The front end and the clock receiver are class A, so their supply
currents follow the bias that bias_gen hands out on nb and pb, and with it every threshold offset in bias_gen. The
bias seeds bench (``benches/bias_seeds.py``, ``make bias-seeds``) finds the operating point at tt of bias_gen,
rx_frontend and the clock receiver's rx_tia, rx_replica and both rx_s2d, with each device's delvtrand drawn for the
seed exactly as in the lane, both drivers at mid through their channels and every replica at code 32. Each seed's
class-A energy is the front end and bias_gen in full and a sixteenth of the clock receiver, at 16 Gb/s, as in the
energy row. It leaves out everything that switches (serializer, slicers, demux, lane clocking, rx_clk2cmos and the
spine), both drivers and the clock driver. Each seed's implied energy is the lane's energy row at seed 1 with that
seed's class-A energy in place of seed 1's, so the part left out is taken to be the same at every seed. Lanes at tt
with seeds 3 and 4 and other neighbour patterns on the earlier bias_gen drew 0.804 and 0.764 pJ/bit, and the bench
implies 0.816 and 0.771 for them.

bias_gen as built (8 and 32 NMOS and 6 PMOS fins in the core, 2 kohm) is run with the lane's 0.705 pJ/bit from
the sign-off run of commit aa31904. A larger core, four times the current in four times the fins, was not kept,
because with it the capture bench's clock-path deck found no operating point at ss (design failures, Front-end
current over mismatch). It is run with its cell through ``--netlist`` and the 0.753 pJ/bit that ``signoff sim signoff/overtia.toml lane --corner tt`` gave on commit 994b08f. Both runs are of
the bias seeds bench on commit 8e43beb (schematic, operating point at tt). Sigma is the sample standard deviation
over the ten seeds.

.. list-table::
   :header-rows: 1

   * - seed
     - front end, as built (mA)
     - front end, larger core (mA)
     - clock receiver, as built (mA)
     - clock receiver, larger core (mA)
     - implied energy, as built (pJ/bit)
     - implied energy, larger core (pJ/bit)
   * - 1
     - 12.63
     - 13.55
     - 9.94
     - 10.65
     - 0.705
     - 0.753
   * - 2
     - 12.44
     - 13.67
     - 9.79
     - 10.76
     - 0.696
     - 0.758
   * - 3
     - 15.02
     - 15.47
     - 11.84
     - 12.20
     - 0.816
     - 0.843
   * - 4
     - 14.04
     - 14.51
     - 11.00
     - 11.37
     - 0.771
     - 0.798
   * - 5
     - 14.02
     - 14.56
     - 11.01
     - 11.43
     - 0.770
     - 0.800
   * - 6
     - 15.88
     - 15.32
     - 12.42
     - 11.99
     - 0.856
     - 0.836
   * - 7
     - 17.98
     - 16.65
     - 14.17
     - 13.15
     - 0.955
     - 0.899
   * - 8
     - 14.61
     - 14.59
     - 11.46
     - 11.44
     - 0.797
     - 0.801
   * - 9
     - 13.73
     - 14.20
     - 10.80
     - 11.17
     - 0.756
     - 0.783
   * - 10
     - 17.17
     - 16.45
     - 13.43
     - 12.87
     - 0.916
     - 0.889
   * - no mismatch
     - 14.88
     - 14.88
     - 11.71
     - 11.71
     -
     -
   * - min
     - 12.44
     - 13.55
     - 9.79
     - 10.65
     - 0.696
     - 0.753
   * - max
     - 17.98
     - 16.65
     - 14.17
     - 13.15
     - 0.955
     - 0.899
   * - sigma
     - 1.81
     - 1.06
     - 1.42
     - 0.84
     - 0.085
     - 0.050

The core's offsets dominate. As built, a one-sigma offset in Mn1, Mp1 or Mp2 moved the front end by 1.06 to
1.32 mA and one in Mn2, Mn4 or Mp4 by 0.30 to 0.38 mA, while no device in the cells moved it by more than 21 uA
(``--sensitivity``). With the larger core, the core's offsets count half as much (0.19 to 0.66 mA), and Mn4 and Mp4, which
mirror the core into pb, weigh as much as they do (0.37 and 0.30 mA). The seed-free currents did not move,
because every core device and Rs were scaled together, and bias_gen draws 0.54 mA against 0.33 mA. With it the lane at seed
1 sits nearer the seed-free point, so its energy row rose from 0.705 to 0.753 pJ/bit, while the worst of the ten
seeds fell from 0.955 to 0.899 pJ/bit. That lane (``signoff sim signoff/overtia.toml lane --corner tt``, commit
994b08f, schematic) compared 140 bits with no error, with a 586.6 mV and 0.903 UI eye and 7.2% model agreement, and
drew 9.215 mW in the front end, 0.356 mW in bias_gen and 8.088 mW in the whole clock receiver and spine.

Seed 1's model budget moved with its currents. The lane run above, whose block decks and budget are the model
bench's, gave 112.35 mV and 0.2534 UI at tt. ``signoff sim signoff/overtia.toml model --corner ss`` on commit
8e43beb gave 85.58 mV and -0.0959 UI. With bias_gen as built, the same command gave 109.14
mV and 0.2686 UI at tt and 84.33 mV and -0.0825 UI at ss, as in the sign-off run of commit aa31904. At tt the early
side lost 0.47 ps, 0.39 ps of it in the clock jitter's early peak (2.63 to 3.02 ps). At ss nearly all of the loss is
drift, 10.44 ps a side against 10.03 ps, because seed 1's drift for 10 C rose from 3.60 to 5.76 ps and its drift for
1% supply fell from 6.44 to 4.67 ps.

At ff the lane and delay decks once stopped with "timestep too small", because ngspice restarts the BSIM-CMG
devices from a failed Newton iterate. Every transient on the fast process takes a 1 ps maximum step (tt and ss keep
2 ps), and a stalled deck elsewhere is run again with one, so the ff lane costs 6.7 CPU s a simulated bit against
4.2 at tt.

Receive capture
---------------

The capture bench first runs the clock path as the lane has it, from the bench 8 GHz clock through the transmit
dividers, the clock serializer, the clock driver and the channel with both neighbours sending PRBS15, to the clock
receiver, the spine, clk_buf, rx_deskew and clk_split, loaded by both slicers, rx_retime, the lane dividers and the
first demux rank. The deskew code is 4 for 24 periods and then 122 for 24 more. These are the lowest and highest
codes the sweep can choose, because it keeps the centre, start + (length - 1) / 2 rounded down, of an error-free run
of at least 8 codes with an error code at each end. The clock path carries mismatch seed 1, and the clock replica
takes the code where that seed's clock chain balances at the mid level.

From each code's window the bench reads the shortest and longest ck high and ck period, and the mean offsets of
ckb's edges from ck's. Two clock extremes follow at each code: the shortest high in the longest period, which
leaves the even decision least time before rx_retime closes, and the longest high in the shortest period, which
leaves the odd decision least time before the first demux rank samples it. Bench sources then drive ck and ckb
through 100 ohm at each extreme, with ramps of the measured 10 to 90% edge time, and drive the slicer inputs
through 100 ohm at the input common mode of the front end. The first bits are decided at 20 mV, the slicer row's
overdrive, where the decision comes latest, and the rest at the settled overdrive of a long run, where it comes
earliest. Mismatch seed 1 runs the whole path to the word register at all four extremes, and seeds 2 to 10 run
the slicer side (slicers, rx_retime, the first demux rank loaded by the second, and the lane dividers).

Margins are measured at each receive interface from the data change to the sampling clock edge at half the
supply. They leave out each latch's own write time.

.. list-table:: Clock extremes at the slicers, capture bench (schematic)
   :header-rows: 1

   * - corner
     - code
     - ck high (ps)
     - ck period (ps)
     - ckb high (ps)
   * - tt
     - 4
     - 60.5 to 63.6
     - 123.1 to 128.3
     - 63.2 to 66.0
   * - tt
     - 122
     - 59.6 to 63.0
     - 122.7 to 127.2
     - 63.1 to 65.9
   * - ss
     - 4
     - 63.4 to 74.9
     - 119.6 to 132.7
     - 56.4 to 63.4
   * - ss
     - 122
     - 63.6 to 72.9
     - 114.1 to 132.7
     - 52.3 to 64.8
   * - ff
     - 4
     - 57.4 to 58.4
     - 124.4 to 126.0
     - 67.4 to 68.4
   * - ff
     - 122
     - 57.2 to 58.2
     - 124.2 to 125.8
     - 67.6 to 68.6

.. list-table:: Worst setup and hold over seeds 1 to 10 and the four clock extremes, capture bench (schematic)
   :header-rows: 1

   * - corner
     - worst setup (ps)
     - where
     - worst hold (ps)
     - where
   * - tt
     - 35.3
     - even slicer to rx_retime, code 122, shortest high
     - 45.7
     - odd slicer to rank 1, code 122, shortest high
   * - ss
     - 23.9
     - odd slicer to rank 1, code 122, longest high
     - 57.5
     - even slicer to rx_retime, code 122, longest high
   * - ff
     - 37.5
     - even slicer to rx_retime, code 122, shortest high
     - 41.5
     - odd slicer to rank 1, code 122, shortest high

The ss figures come from ``signoff sim signoff/overtia.toml capture --corner ss`` on the design as built (commit
aa31904), which took 1,443 CPU s on a shared machine. There the worst setup is seed 6's and the worst hold seed 4's.
The tt figures come from the same command on commit 3e620e4, with the balanced rx_deskew behind a spine of twelve
drivers (1,306 CPU s), and the ff figures from ``benches/capture.py --corner ff --workers 1`` on that tree (2,108
CPU s, 1 ps steps). On that tree the ss bench gave 26.7 ps of setup and 53.7 ps of hold. With the earlier line at
ss the longest high in the shortest period left ck low for 33.6 ps, about 10 ps less than any single cycle of the
ss clock run, and rx_slicer's output precharge is 2 fins so that 20 mV is still decided there. Before the
retiming, a deck at tt with seed 2 gave rank 1 0.9 ps of setup and 4.5 ps of hold.

Slicer offset
-------------

The offset bench measures the even, odd and clock slicer paths of mismatch seeds 1 to 30. For each seed, DC sweeps
of the front end with both drivers at mid level give the slicer input against replica code and the small-signal
gain from the pad, and one ramped transient gives the trip point of each slicer and of rx_clk2cmos. The logic then
runs its own reference searches in Icarus on those decisions, with the front end's slicer-input noise drawn for
every sample. The offset is the pad voltage above the mid level at which the slicer trips, before trim at code 32
and after trim at the code that the search ended on. Figures are the worst over the 30 seeds and the three slicers,
from the offset bench in ``signoff run signoff/overtia.toml`` (schematic). The bench runs at each corner's own
rscale and again at rscale 0.8, 1.0 and 1.2 for the project's rows on searches out of range and on the offset after
the search with the resistor spread. At ff with rscale 1.0 and 1.2 it stops on the clock comparator, which never
switches on its ramp there, with or without the replicas' line copy (design failures, Offset bench stops at ff with
nominal and high resistors), so ff is given at rscale 0.8 alone and those two runs stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - corner
     - before trim (mV)
     - after trim (mV)
     - codes found, even, odd, clock
     - searches out of range
   * - tt, rscale 0.8
     - 15.0 (seed 10, clock)
     - 2.80 (seed 26, clock)
     - 26 to 36, 26 to 36, 26 to 38
     - 0
   * - tt, rscale 1.0
     - 15.8 (seed 20, odd)
     - 2.28 (seed 19, odd)
     - 25 to 35, 24 to 36, 26 to 38
     - 0
   * - tt, rscale 1.2
     - 18.0 (seed 20, odd)
     - 2.52 (seed 7, even)
     - 24 to 36, 23 to 36, 28 to 40
     - 0
   * - ss, rscale 0.8
     - 36.3 (seed 10, clock)
     - 3.11 (seed 25, clock)
     - 28 to 44, 27 to 46, 31 to 48
     - 0
   * - ss, rscale 1.0
     - 25.5 (seed 10, clock)
     - 2.59 (seed 21, odd)
     - 29 to 40, 29 to 41, 30 to 43
     - 0
   * - ss, rscale 1.2
     - 19.6 (seed 10, clock)
     - 3.12 (seed 14, even)
     - 28 to 38, 28 to 38, 28 to 40
     - 0
   * - ff, rscale 0.8
     - 17.6 (seed 20, odd)
     - 2.30 (seed 14, clock)
     - 25 to 36, 24 to 36, 28 to 39
     - 0

The search ends on the highest code that still decides 0, so the offset after trim lies between zero and one
replica step (about 2 mV at the pad) until noise moves a decision near the trip point. The ramp rises only. Hand
runs of the same deck with the ramp falling give seeds 1 and 2 trip points within one ramp step (3.75 mV at the
slicer input) of the rising ones at tt, ss and ff, so the slicer keeps no memory of its last decision.

The table is from the sign-off run named in the README, whose search takes one sample of each slicer a word.

Wake
----

The wake bench (``benches/wake.py``, ``make wake CORNER=ss``) measures the wake sequence on transistors at the
corner and then replays it with the logic on the link model.

The settling run starts from the operating point of idle. Both drivers are off, bias_gen, the TIAs, the replicas
and the S2D pairs are in standby, rx_clk2cmos is held, and every replica holds the code at which the even chain
balances at mid level. stby then falls, and half a word clock later, when the gearbox passes oe on, both drivers turn
on sending zeros. The front end has settled when every TIA, replica and S2D output, nb and pb stays within 1 mV of
its final value, and the rx_clk2cmos amplifier within 10 mV. The final values are compared with an operating point of
the trained state (drivers on and low, no standby), and the spine must not move while hold is asserted.

The clock run feeds the clock serializer from a bench source standing in for the gearbox's run bit, through the
clock driver, the interposer and the clock lane into one lane's clocking (clk_buf, rx_deskew at code 127, clk_split
and three clk_div2, loaded by the slicers, rx_retime and the demux clock inputs). Run is raised for 0.5 ns and
lowered for 0.5 ns eight times. Each restart lands 15.6 ps later in the 8 GHz period than the one before, and each
stop half a step after its restart, so 16 phases straddle the falling ck4 edge that closes the 4 GHz rank's latches.
For every burst the bench counts the 8 GHz cycles leaving the serializer and the ck cycles in the lane, checks that
each divider makes one transition for each rising edge of its clock, and looks for pulses shorter than 30% of the
period at the serializer output, the pad and ck. Code 127 is used because the first edge after a stop comes latest
there.

In the replay the logic trains the group on the model, sends user words, enters idle at a word boundary, stays idle
for 64 word clocks and wakes with Settle set to the measured settling rounded up to word clocks. The model decides at
random for the measured settling time after standby ends. Each receive word is compared with the transmit word due at
its place in the stream, so a lost or repeated word counts as an error even when its content is right. The wake time
runs from the word clock on which the sequencer sees Sleep cleared to the first receive word that equals its transmit
word, and every entry into training step 1 between idle and that word counts as a retraining. The replay runs on the
logic bench's first-order model of the tt schematic figures with the corner's own settling time, because the full
model of a corner costs 12 to 22 CPU minutes of block simulations (model bench at tt, ss and ff).

The figures below are from the wake bench in the sign-off run named in the README (schematic, no mismatch). The
settling and the clock run are transistor simulations, and the word counts come from the logic on the model.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - settling from standby (ns)
     - 2.98
     - 4.49
     - 2.16
     -
   * - Settle written for the replay (word clocks)
     - 3
     - 5
     - 3
     -
   * - receive supply current in standby and active (mA)
     - 2.95, 25.67
     - 2.80, 22.04
     - 3.77, 34.05
     -
   * - clock cycles sent and received over 16 phases
     - 34, 34
     - 32, 32
     - 34, 34
     - equal
   * - first edge after a restart late by (ps)
     - 1.5
     - 4.9
     - 0.8
     -
   * - shortest pulse at the serializer output and ck (ps)
     - 57.5
     - 57.6
     - 56.2
     - 37.5
   * - wake to first error-free word (word clocks)
     - 16
     - 18
     - 16
     - 32
   * - trainings between idle and that word
     - 0
     - 0
     - 0
     - 0
   * - TIA and replicas at that word against the trained state (mV)
     - 0.00
     - 0.00
     - 0.00
     -

With its earlier NMOS-switched loads rx_deskew lost the first pulses after every restart at ss (22 of 32 cycles
reached the dividers), because a load left at rest charged to the full supply. Its transmission-gate loads, split
by node, keep the rest level at the running level, and every cycle now arrives at tt, ss and ff. The model replay
counts every cycle sent, so only the transistor run can show a loss.

The edge deck starts from nodesets at every node, taken from an operating point of the same circuit at rest with
the bias deck's levels over them, and runs without an optran line, because gmin stepping under that line failed at
ss. In the sign-off run the bench took 239, 152 and 334 CPU s at tt, ss and ff, where every transient at ff takes a
1 ps maximum step, with 0.45, 0.70 and 0.14 mV of bias drift over the edge deck.

Doubled wire loads
------------------

No analog layout is drawn on ASAP7, so every wire of the schematic is an estimate, and each follows the corner
parameter cwire (0.15 fF). Every local net of the cells and parents carries one cwire capacitor. The two longer
wires scale with it. Of Cspine_lanes in clock_lane, 128 fF is the 640 um spine wire and 4 fF the fifteen lane clock
inputs, and the rx_ac and frontend decks load each slicer input with 2 fF of wire beside the StrongARM input
device. Device input loads, the rx_deskew and decoupling capacitors and the 150 fF of pad, microbump and ESD do not
scale. The spine capacitance is written as a change from 132 fF, so the corners' cwire gives exactly the earlier
circuit, and ``--at cwire=0.3e-15`` doubles every wire load at once (260 fF on the spine).

``make wires2x`` runs the lane, capture, deskew and rx_ac benches at tt and ss, once with cwire as the corners set
it and once doubled (``signoff sim signoff/overtia.toml BENCH --corner C --at cwire=0.3e-15``), each in its own
folder under ``build/wires2x``, and prints the table below from the figures each bench printed. A figure beyond its
limit is marked missed, and a run that crashed or printed no figure fails the target. ``JOBS=2`` runs two benches
at a time, which takes four cores because a bench runs two ngspice processes.

===========================  ========  ======  =========  ==========  ================  ==========
Margin                       Limit     Unit    tt as set  tt doubled  ss as set         ss doubled
===========================  ========  ======  =========  ==========  ================  ==========
eye height at the threshold  min 80    mV      562.6      566.5       519.9             failed
eye width at the threshold   min 0.55  UI      0.909      0.897       0.769             failed
voltage margin (model)       min 0     mV      109.1      109.5       84.33             failed
timing margin (model)        min 0     UI      0.2686     0.1676      -0.0825 (missed)  failed
capture setup                min 15    ps      35.1       29.6        not run           not run
capture hold                 min 15    ps      45.5       44.3        not run           not run
deskew range                 min 70    ps      194.4      235.4       not run           failed
deskew range for the sweep   min 0     ps      65.14      105.5       not run           failed
deskew step                  max 4     ps      2.136      2.448       not run           failed
return loss                  min 10    dB      15.74      15.72       10.93             10.92
energy per bit               max 1     pJ/bit  0.705      0.714       0.617             failed
bits in error                max 0     bits    0          0           0                 failed
===========================  ========  ======  =========  ==========  ================  ==========

The study was run as those ``signoff sim`` commands, two benches at a time, not through ``make wires2x``. The runs
as the corners set cwire used the tree of commit cd7bd89, which predates the scaled spine and slicer-input wires,
and the doubled runs used commit a76e337. The table was read from the run folders by ``benches/wires2x.py --table``
at commit 2bfdda4. Every figure is from the schematic (transistors, mismatch seed 1 in the lane and seeds 1 to 10 in
the capture bench). To fit two benches on two cores, the lane, capture and deskew commands in those trees carried
``--workers 1``, which sets only how many of a bench's decks run at once. At tt the lane figures as the corners set
cwire equal those of the sign-off run of commit aa31904 (0.2686 UI timing margin, 0.705 pJ/bit), and rx_ac at commit
a76e337 printed exactly the same figures as at commit cd7bd89. At ss the capture bench was not run, and the deskew
bench was run with doubled wires only. A failed cell is a run that stopped before it printed the figure.

Doubled wires slow the clock path most. The lane bench's delay deck at tt puts ck 469 ps after the clock pad at
deskew code 0 and 703 ps at code 127, against 393 and 585 ps. The longer insertion delay raises the clock-minus-data
drift that each side of the timing budget loses from 8.25 to 10.30 ps and the clock jitter peaks from 2.63 and 1.84
ps to 3.45 and 2.68 ps, so the timing margin falls from 0.2686 to 0.1676 UI and stays positive. The retime setup
falls by 5.5 ps at code 122, and the deskew line's range and largest step grow with its heavier nodes. The eye, the
voltage margin, the return loss and the energy per bit move little, and the lane makes no error.

At ss with doubled wires the clock through rx_deskew keeps no steady phase at high codes, and the lane and deskew
benches stop. In the lane bench's delay deck the ck edges at deskew codes 96 to 127 no longer settle to one phase
within the window read. At code 112 they spread from 8.4 to 40.6 ps, with ck highs of 107 and 76 ps and a 156 ps
period, against 60 to 66 ps highs and 125 ps periods at codes 0 to 80. The deskew bench's rising-edge sweep over
codes 0 to 127 finds a delay jump of 918 ps at 26.0 ns, where an edge was lost or added. The timing margin at ss is
already negative with cwire as set (Timing), and both cases stand in ``signoff/pending`` under wires2x. No change to
the circuit was tried.

Link budget
-----------

The model bench simulates the blocks at the corner (edge responses at the slicer input, crosstalk, noise, seed 1's
offsets and the replica step, clock and data delays at nine deskew codes, duty cycle, drift, settling and the
sampling-edge jitter) and builds the worst-case eye by peak-distortion analysis of the double-edge response. Both
margins are one-sided. Each is counted for each side of the eye, every term is removed from the side it costs, and
the margin is taken at the smaller side. The margins are estimates at 1e-12 for the group, from the model bench run
by ``signoff sim signoff/overtia.toml model --corner X`` with every block deck simulated by the bench itself (model
on schematic blocks).

Voltage
~~~~~~~

Each side is measured at the sampling point from seed 1's trained threshold. The distance from that threshold to the
worst-case ones and zeros already holds the driver's mid-level error, so that error is not removed again. The
reference search keeps the last code that decides zero at the mid level, so every lane's threshold lies between its
crossing and one replica step above it. Seed 1's even slicer sits a residual r above its crossing, so the ones side
loses one step less r and the zeros side loses r. Noise is removed as 7.03 times its rms, the one-sided Q at
1e-12, followed by the slicer sensitivity and the crosstalk that pulls toward the threshold on that side.

Timing
~~~~~~

Each side starts from half the worst-case width at the trained thresholds, where every one must clear the highest
threshold (one step above the crossing) and every zero the lowest, each with the crosstalk at that phase. Each side
then loses the shifts of the sampling point toward it, which are listed below.

* Drift of the clock-minus-data delay for 10 C and 1% of supply, either way.
* The sweep's centring error, on the side it moves toward, at both ends of the threshold range.
* Half a deskew step.
* Half the ck-to-ckb spacing error. The sweep centres the even and odd phases together, so each misses its own eye
  by half the spacing, one early and one late. The spacing is taken at its worst over the codes at which the sweep
  can keep its first whole eye, up to 1.5 UI past the delay at code 0.

Half the assumed 5 ps slicer aperture follows, then the clock jitter against the data (its early peak on the early
side and its late peak on the late side, with no Q), and 7.03 times the root-sum-square of the random terms. These
are an assumed 0.5 ps rms for each of the clock and data edges and the noise divided by the slope of the eye's edge
on that side. The printed timing margin is twice the smaller side, the opening left around the sampling point.

The ss column is the model bench in the sign-off run of commit d783532 (model on schematic block decks, every deck
simulated by the bench itself). CPU times vary by up to 1.7 times between runs on this machine.

.. list-table::
   :header-rows: 1

   * - term
     - ss
   * - ones side: worst-case ones above the trained threshold (mV)
     - +150.7
   * - ones side: another lane's threshold, one step less r (mV)
     - -1.7
   * - ones side: crosstalk pulling a one down (mV)
     - -10.8
   * - ones side: margin (mV)
     - +96.6
   * - zeros side: worst-case zeros below the trained threshold (mV)
     - +271.2
   * - zeros side: another lane's threshold at its crossing, r (mV)
     - -5.2
   * - zeros side: crosstalk pulling a zero up (mV)
     - -13.1
   * - zeros side: margin (mV)
     - +211.3
   * - either side: slicer sensitivity (mV)
     - -0.4
   * - either side: noise, 7.03 x rms (mV)
     - -41.1
   * - voltage margin (mV)
     - +96.6
   * - half the worst-case width at the trained thresholds (ps)
     - +24.97
   * - either side: half a deskew step (ps)
     - -1.20
   * - either side: clock-minus-data drift, 10 C and 1% supply (ps)
     - -9.92
   * - either side: half the ck-to-ckb spacing error (ps)
     - -1.09 (code 0)
   * - either side: half the assumed 5 ps aperture (ps)
     - -2.50
   * - early side: sweep centring error (ps)
     - -0.61
   * - early side: clock jitter, early peak (ps)
     - -5.44
   * - early side: random, 7.03 x rss (ps)
     - -5.94
   * - early side: margin (ps)
     - -1.72
   * - late side: sweep centring error (ps)
     - -0.00
   * - late side: clock jitter, late peak (ps)
     - -5.76
   * - late side: random, 7.03 x rss (ps)
     - -5.24
   * - late side: margin (ps)
     - -0.73
   * - timing margin, twice the smaller side (UI)
     - -0.0551
   * - ck time-interval error in the jitter deck, peak to peak (ps)
     - 10.67
   * - jitter deck, block decks (CPU s)
     - 80, 274

At ss the timing margin is -0.0551 UI, so the budget_timing row (at least 0) is missed there, by 1.72 ps on the
early side and 0.73 ps on the late side. From a half width of 25.0 ps each side loses 9.9 ps of clock-minus-data
drift (3.44 ps for 10 C and 6.47 ps for 1% of supply), the early side 5.4 ps of clock jitter and 5.9 ps of random
terms, and the late side 5.8 and 5.2 ps. Most of the jitter comes from the clock trace's neighbours (Sources of the
clock jitter) and most of the drift from rx_deskew (Clock-minus-data drift). The ck-to-ckb spacing error costs 1.09
ps a side. The same run gave 0.3028 UI at tt and 0.4052 UI at ff. The figures below are of two earlier
clock paths.

With the balanced rx_deskew behind a spine of twelve drivers, ``signoff sim signoff/overtia.toml model --corner X``
on commit 3e620e4 (model on schematic block decks) gave the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - voltage margin (mV)
     - +109.14
     - +84.33
     - +69.45
   * - either side: clock-minus-data drift (ps)
     - -8.79
     - -10.68
     - -6.37
   * - either side: half the ck-to-ckb spacing error at the trained code, 16 (ps)
     - -0.54
     - -0.97
     - -1.60
   * - early and late side: clock jitter peak (ps)
     - -2.48, -1.62
     - -5.64, -5.80
     - -1.68, -1.62
   * - early and late side: margin (ps)
     - +8.22, +9.33
     - -3.28, -1.91
     - +10.70, +10.92
   * - timing margin, twice the smaller side (UI)
     - 0.263
     - -0.105
     - 0.342
   * - ck time-interval error in the jitter deck, peak to peak (ps)
     - 4.72
     - 10.41
     - 3.40
   * - block decks (CPU s)
     - 601
     - 898
     - 1,054

In that run the operating points of the tt drift deck and the ss jitter deck came from a transient after gmin and
source stepping failed. On the earlier rx_deskew, whose spacing error grows with code, the same bench read -0.203,
0.134 and 0.183 UI at ss, tt and ff in the sign-off run of commit 5fdc4a4 (eight spine buffers). With 24 spine
buffers and a duty offset in rx_clk2cmos's first inverter on that line it read -0.105, 0.209 and 0.218 UI, but the
offset was not kept beside the balanced line (design failures, Full spine with a duty offset in rx_clk2cmos).

The timing_margin_stretch row (0.4 UI) gates nothing. It reads below 0.4 UI at every corner, because the shifts of
the sampling point, the spacing error and the clock jitter now cost each side in full.

Clock-minus-data drift
~~~~~~~~~~~~~~~~~~~~~~

The drift term is the change of the ck delay less that of the even slicer input at deskew code 64, for 10 C and for
1% of supply, each taken as its magnitude. The table splits it at ss by block. Each row is the model's delay deck at
code 64 with only that block's devices 10 C warmer (BSIM-CMG's dtemp) or on a supply 1% higher, against the same
deck with none moved (schematic, decks built by the model package and run outside signoff, design before the spine
was widened). The rows add up to within 0.7 ps of the whole deck on ck and 1.9 ps on ckb.

.. list-table::
   :header-rows: 1

   * - block moved, ss
     - 1% supply, ck and ckb (ps)
     - 10 C, ck and ckb (ps)
   * - data driver and front end (even slicer input)
     - +1.06
     - +0.83
   * - clock driver
     - -0.34, -0.24
     - +0.23, +0.10
   * - clock TIA, replica and S2D
     - +2.73, -4.78
     - +1.29, -1.65
   * - rx_clk2cmos
     - -0.57, +0.11
     - +0.15, +0.28
   * - spine
     - -0.79, +0.06
     - +0.35, +0.08
   * - lane clk_buf
     - +0.16, -0.61
     - +0.06, -0.07
   * - rx_deskew
     - -4.85, -4.75
     - +2.40, +2.36
   * - clk_split, slicer and divider loads
     - -0.05, -0.47
     - +0.08, +0.26
   * - bias_gen (even slicer input -1.06 ps)
     - -2.33, +2.98
     - -0.01, +0.05
   * - every block (even slicer input -0.32 and +0.84 ps)
     - -6.69, -5.86
     - +4.93, +1.47

rx_deskew makes most of the part that ck and ckb share. The clock front end and the bias move ck and ckb apart,
because they shift the clock's crossing against the replica and so its duty cycle. The eight-buffer spine of that
design swung only from 0.05 to 0.59 V at ss and doubled every such duty change, which is why those rows were large
on ck. On the design as built, with the balanced rx_deskew and the 24-buffer spine, the model bench at ss reads
3.60 ps for 10 C and -6.44 ps for 1% of supply (Timing), against 4.09 and -6.37 ps in the sign-off run of commit
5fdc4a4.

Clock jitter
~~~~~~~~~~~~

ngspice's devices are silent in a transient, so the jitter it shows is deterministic and is removed as a bound,
not multiplied by Q. The jitter deck holds the model's whole delay path at its true delays: both drivers and
channels, the data front end, the clock lane and spine, and the lane clocking at deskew code 64 with its slicer and
divider loads. Both serialisers run on the shared 8 GHz lines, with PRBS7 on the data and PRBS15 on all four
neighbours, timed as in the lane. Each rising edge of ck and ckb between 2.5 and 7.5 ns is measured from the data
driver input crossing that opens the bit it samples and to the crossing that closes it. The early and late peaks are
the largest shortfalls against the median of each phase, so a static skew or spacing error, counted above, is not
counted twice. The channel's ISI and crosstalk at the slicer input are already in the worst-case eye, which is why
the data crossings are taken where the bits are launched. The clock edge that samples a bit leaves the transmitter
several periods before the bit, so a disturbance common to both launches cancels only at low frequency, and this
measurement keeps what does not.

At tt the deck gave early and late peaks of 2.54 and 1.58 ps at its 2 ps step and 2.55 and 1.60 ps at 1 ps (the
jitter deck alone, run outside signoff, schematic). The lane bench prints the same peaks from every slicer clock edge
of the transistor lane over the compared bits, with the worst distance from those edges to the slicer-input crossings
at each slicer's own trip point. It reads the lane's eye at that trip point too, which its own ramp deck measures
(seed 1's even slicer trips at -16.0, -14.3 and -16.7 mV of S2D output at tt, ss and ff), and compares it with the
model's eye at the even slicer's threshold, which maps onto the same trip point.

.. list-table::
   :header-rows: 1

   * - lane bench at tt (schematic, ``signoff sim signoff/overtia.toml lane --corner tt``)
     - figure
   * - bits compared, errors
     - 140, 0
   * - eye height (mV), width at the trip point (UI)
     - 588.8, 0.913
   * - ones above, zeros below the trip point (mV)
     - 174.6, 381.2
   * - model error against the transistor eye (%)
     - 6.8
   * - sampling-edge jitter against the data, early and late peaks (ps)
     - 2.33, 2.24
   * - ck time-interval error, peak to peak (ps)
     - 5.02
   * - worst distance from a slicer clock edge to the crossings of its bit, early and late (ps)
     - 25.3, 23.5

The table is of commit ec1fd8c, with the earlier rx_deskew behind eight spine buffers. The lane of the design as
built has not been run. On the earlier line with the 24-buffer spine and the duty offset in rx_clk2cmos that was
not kept (design failures, Full spine with a duty offset in rx_clk2cmos), ``signoff sim signoff/overtia.toml lane
--corner ss`` compared 139 bits with no error on codes 38, 40 and 43 and deskew
code 27. The eye was 516.2 mV and 0.769 UI at the trip point (522.9 mV and 0.773 UI in the sign-off run of
commit 5fdc4a4, on codes 38, 41, 42 and 20), the model error 10.1%, the lane's jitter peaks 6.79 and 6.85 ps
(7.07 and 8.81 ps before), the worst edge distances 21.5 and 23.0 ps and the energy 0.617 pJ/bit.
At tt the same bench compared 140 bits with no error on codes 25, 28 and 31 and deskew code 69, with an eye of
587.5 mV and 0.913 UI, a model error of 7.1%, jitter peaks of 2.54 and 2.31 ps and edge distances of 25.2 and
26.8 ps. ff was not run on that configuration.

Sources of the clock jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Variants of the jitter deck at ss, each run once outside signoff (schematic), locate the jitter. The time-interval
error (TIE) is taken against a straight line through each node's rising edges from 2.5 ns on.

.. list-table::
   :header-rows: 1

   * - jitter deck at ss
     - early, late peaks (ps)
     - ck TIE, peak to peak (ps)
   * - as in the model bench
     - 7.11, 5.57
     - 9.63
   * - clock serialiser on its own 50 ohm 8 GHz source
     - 7.10, 5.58
     - 9.63
   * - clock lane on its own bias_gen
     - 7.21, 5.59
     - 9.87
   * - the clock trace's two neighbours quiet
     - 2.35, 1.66
     - 2.29

.. list-table::
   :header-rows: 1

   * - TIE along the clock path, peak to peak (ps)
     - tt
     - ss
     - ss, clock neighbours quiet
   * - clock driver input
     - 0.09
     - 0.05
     - 0.04
   * - clock pad
     - 5.56
     - 5.48
     - 0.25
   * - clock receiver pad
     - 1.79
     - 6.67
     - 0.24
   * - spine
     - 4.69
     - 10.03
     - 2.17
   * - ck
     - 4.39
     - 9.63
     - 2.29

Most of the jitter is crosstalk from the clock trace's two neighbours. The clock driver's input is clean, so the
shared 8 GHz lines and the data serialiser add nothing in this deck, and a bias_gen of its own for the clock lane
changes nothing. The crosstalk moves the clock pad's edges by about 5.5 ps at tt and ss, and at ss the clock
receiver's slower edges turn it into 10 ps at the spine. Most of that growth is in the clock lane's TIA: at ss the
TIE is 6.67 ps peak to peak at the receiver pad, 9.57 ps at the TIA output against the replica, 9.61 ps at the S2D
output and 10.95 ps at rx_clk2cmos's output. With the clock neighbours quiet, about 2.2 ps remains at the
spine, where the receiver's input is clean, and the same variant at a 1 ps step gave 2.26 and 1.62 ps, so the
remainder is not the time step. The crosstalk enters on the trace, so no small change inside a cell
removes it. A shield between the clock trace and its neighbours, or a differential forwarded clock, would, and
both change the channel or the architecture. The TIE figures above are of the eight-buffer spine, which at ss
added 3.7 ps to the falling edges. The 24-buffer spine follows rx_clk2cmos's output there (10.6 and 10.8 ps peak
to peak on its rising and falling edges, in the jitter deck outside signoff with only the spine changed, earlier
rx_deskew). On the design as built the model bench's jitter deck at ss reads 11.22 ps peak to peak at ck (Timing).

The peaks depend on where the neighbours' edges fall against the clock's. With every neighbour source moved by half
a UI the jitter deck gave 3.67 and 2.77 ps at tt and 2.24 and 1.98 ps at ss (ck TIE 4.69 and 2.63 ps peak to peak).
The bench sources are not timed from the serialisers, so neither alignment is the group's own. The model bench keeps
the lane's timing, so that its figure and the lane's describe the same run, and no sweep over the neighbours' phase
is made, which would multiply the deck's cost.
