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
ck and odd on ckb. Each feeds an rx_demux8. At the rising edge of ck1, q0 holds the first of each eight bits and
q7 the last, and the even bit precedes the odd bit of each pair.

The clock lane receives the forwarded clock with a copy of the front end, converts it to rail swing in
rx_clk2cmos and drives a spine loaded by one real lane and fifteen lumped lane inputs (132 fF at tt). Each lane
buffers the spine, delays it in rx_deskew and splits it into ck and ckb. Three clk_div2 give the 4, 2 and 1 GHz
clocks for the demux. rx_clk2cmos holds its output low while hold or stby is high.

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
   * - deskew6 to deskew0
     - in
     - rx_deskew code
   * - even0 to even7, odd0 to odd7, ck1, ck1b
     - out
     - demux outputs and the lane word clock
   * - vdd_driver, vdd_serializer, vdd_front, vdd_slicers, vdd_demux, vdd_clocking, vdd_bias
     - supply
     - data lane supply groups
   * - vdd_clock_driver, vdd_clock_receiver
     - supply
     - clock lane supply groups, shared by 16 lanes

Block figures
-------------

Block figures come from the block testbenches in ``benches/`` at the corner named, without mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - run
   * - driver line current, one and zero (mA), 45 ohm load at 0.35 V
     - 3.68, -3.66
     - 2.62, -2.95
     - 5.14, -4.59
     - ``benches/tx.sp``
   * - pad edge, 20 to 80% (ps)
     - 4.4
     - 7.6
     - 3.0
     - ``benches/tx.sp``
   * - R_in (ohm)
     - 44.4
     - 66.4
     - 36.6
     - ``benches/frontend.sp``
   * - return loss at 8 GHz, 150 fF pad (dB)
     - 21.6
     - 10.9
     - 23.6
     - ``benches/frontend.sp``
   * - M1 current at mid, one, zero (mA)
     - 8.00, 11.28, 2.21
     - 6.64, 9.70, 1.73
     - 10.62, 14.42, 4.03
     - ``benches/frontend.sp``
   * - S2D gain at 8 GHz
     - 2.99
     - 2.67
     - 2.94
     - ``benches/frontend.sp``
   * - replica step, pad-referred (mV)
     - 2.59
     - 2.69
     - 2.78
     - ``benches/frontend.sp``
   * - slicer resolve time at 0.5 V common mode, worst edge (ps)
     - 30.8
     - 43.2
     - 25.4
     - ``benches/slicer.sp``
   * - deskew delay at code 0 (ps)
     - 258
     - 344
     - 207
     - ``benches/deskew.sp``
   * - deskew range (ps)
     - 216
     - 315
     - 159
     - ``benches/deskew.sp``
   * - deskew mean step (ps)
     - 1.70
     - 2.48
     - 1.25
     - ``benches/deskew.sp``

The deskew step is measured at 9 codes on the thermometer boundaries, not over all 128 codes. The largest measured
step is 3.21 ps at ss. The sweep of every code is left to the deskew sign-off bench.

Lane results
------------

The lane bench chooses the reference codes by a block search on mismatch seed 1 and the deskew code from the
measured clock and data delays, then runs the whole transistor slice through both interposer traces with
independent PRBS on the neighbours. The figures are from the lane bench in ``signoff run signoff/overtia.toml``
(schematic, transistors).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - replica codes, even, odd, clock
     - 24, 26, 31
     - 37, 40, 42
   * - deskew code
     - 65
     - 71
   * - clock pad to slicer clock, data pad to slicer input (ps)
     - 479.8, 13.1
     - 672.0, 14.8
   * - bits compared, errors
     - 139, 0
     - 134, 0
   * - eye height (mV), width (UI)
     - 580.9, 0.939
     - 497.7, 0.807
   * - energy (pJ/bit)
     - 0.702
     - 0.615

The eye is not centred on the reference. At tt the ones lie at +152 mV or more and the zeros at -400 mV or less at
the slicer input, because the TIA is not linear between its two levels, so the voltage margin to the reference is
the smaller side.

Power by supply group at tt, over the compared bits (the clock lane's groups are shared by 16 lanes, and one
sixteenth of each counts in the energy):

.. list-table::
   :header-rows: 1

   * - group
     - power (mW)
   * - driver
     - 1.404
   * - serialiser
     - 0.077
   * - receiver front end (TIA, replicas, S2D)
     - 8.639
   * - slicers
     - 0.018
   * - demux
     - 0.051
   * - lane clocking
     - 0.262
   * - bias
     - 0.200
   * - clock driver (whole)
     - 1.909
   * - clock receiver and spine (whole)
     - 7.461

At ff the lane transient stops at 1.38 ns with "timestep too small" and no bit is compared. The cause is open and
is listed in ``signoff/pending``.
