# overtia

overtia is the data and clock slice of a die-to-die link between chiplets on a silicon interposer. One data lane
carries 16 Gb/s single-ended NRZ beside a forwarded 8 GHz half-rate clock, and sixteen data lanes share one clock lane
to form a group. The circuits are hand-written ngspice subcircuits on the ASAP7 0.7 V FinFET models.

The receiver termination is a shunt-feedback NMOS transimpedance amplifier with active bias, after Park and Chan
Carusone, A 20-Gb/s Coaxial Cable Receiver Analog Front-End in 90-nm CMOS Technology, Section III.A. Each slicer phase
compares the TIA output with a quarter-size replica whose bias code is that phase's offset trim, so the trim adds no
node to the signal path. Each replica copies a quarter of the transmitter at mid and of the trace, so it carries the
mid-level line current that the TIA carries and its code stays centred over corner and resistor spread. The clock is received by a copy of the data receiver, so skew and latency come from matched
circuits rather than a CDR. rx_clk2cmos brings the received clock to rail swing, two predrivers and 24 clk_buf
drive it along the spine to the sixteen lanes, and each lane delays it in rx_deskew, a line of 64 inverters with
balanced transmission-gate loads switched by 36 lines that the logic decodes from a 7-bit code.

## Block diagram

```
 d0..d7 (2 GHz) ─► tx_serializer 8:1 ─► tx_driver ─► pad ═ 3 mm interposer ═ pad ─► rx_tia ─┬─► rx_s2d ─► rx_slicer ─► rx_demux8 ─► even word
                     ▲ ck8, ck8b (bench)                                                  │   ▲ rx_replica (even code)  ▲ ck
                     │                                                                    └─► rx_s2d ─► rx_slicer ─► rx_demux8 ─► odd word
                     │                                                                        ▲ rx_replica (odd code)   ▲ ckb
 run ─► clock_serializer ─► tx_driver ─► pad ═ 3 mm interposer ═ pad ─► rx_tia ─► rx_s2d ─► rx_clk2cmos ─► spine ─► rx_deskew ─► clk_split
                                                                        ▲ rx_replica (clock code)        (16 lanes)            └─► clk_div2 x3
```

## Results

Every figure in this section comes from one whole `make check` (`bash .ci/run`) on a fresh clone of commit d783532
(later commits change only documents) with an empty HOME on 8 cores: schematic transistor simulations in ngspice with
mismatch seed 1 unless a row says otherwise, the logic in Icarus on the link model, and the logic's routed layout
from the stock OpenROAD flow. The lane's replica and deskew codes are the ones that the logic (`rtl/`) found when it
trained the group on the link model of that corner. The budget figures are estimates from the link model, fitted to
block simulations of the same corner. The specification's limit is given where it has one.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| replica codes even, odd, clock and deskew code (trained on the model) | 25, 29, 33, 52 | 28, 31, 33, 16 | 25, 30, 35, 76 | |
| PRBS7 bits compared at 16 Gb/s | 140 | 139 | 139 | at least 127 |
| bit errors | 0 | 0 | 0 | 0 |
| slicer-input eye height (mV, differential, inner opening) | 582.9 | 531.4 | 576.6 | 80 at ss |
| slicer-input eye width at the even slicer's trip point (UI) | 0.921 | 0.768 | 0.967 | 0.55 at ss |
| even slicer's trip point, seed 1 (mV of S2D output) | -15.9 | -14.3 | -16.7 | |
| slicer clock edge to its bit's crossings, early and late worst (ps) | 28.0, 28.6 | 20.6, 24.6 | 28.5, 29.4 | |
| ck jitter against the data launches, early and late peak (ps) | 2.56, 1.70 | 5.44, 5.76 | 1.08, 1.17 | |
| model eye against transistor eye, larger error (%) | 15.8 | 10.5 | 17.8 | 20 |
| energy (pJ/bit) | 0.772 | 0.659 | 1.041 | 1.0 at tt |
| lane deck CPU time (CPU s a simulated bit) | 1.47 | 1.18 | 2.19 | |
| voltage margin at 1e-12, smaller side (mV, model estimate) | 174.2 | 96.6 | 153.5 | at least 0 |
| timing margin at 1e-12, twice the smaller side (UI, model estimate) | 0.303 | -0.055 | 0.405 | at least 0 |

Both margins are one-sided and count each term once, on the side it costs (datasheet, Link budget). The voltage
margin is the ones side at every corner. The timing margin assumes 0.5 ps rms random jitter on each clock and data
edge and removes the sampling edge's measured jitter peaks with no Q. It is missed at ss, where from a 25.0 ps half
width each side loses 9.9 ps of clock-minus-data drift, the early side a 5.4 ps jitter peak that the clock trace's
neighbours put on the forwarded clock, the late side a 5.8 ps peak (`signoff/pending`). The stretch row
timing_margin_stretch (0.4 UI) is printed and gates nothing. It is met at ff and missed at tt and ss. Energy is
held at tt, and the ff lane's 1.041 pJ/bit is above 1.0 because the class-A front end and the replicas' line copies
draw more current on the fast process.

`make lane-seed2` runs the tt lane with mismatch seed 2 and neighbour patterns drawn from seed 2, the lane that
made errors before rx_retime was added. On an earlier tree, after the delay path gained rx_retime's clock gates, it
trained to codes 27, 25 and 28 and deskew code 61, compared 140 bits with no error, and gave a 606.8 mV, 0.937 UI
eye, a model error of 2.4% and 0.697 pJ/bit (schematic lane, 659 CPU s). It was not run on this tree.

| block bench | figure | tt | ss | ff | limit |
|---|---|---|---|---|---|
| capture (schematic, seeds 1 to 10, 20 mV setup and largest-overdrive hold, both clock extremes at deskew codes 4 and 122) | worst setup, worst hold (ps) | 32.8, 43.0 | 25.5, 56.6 | 35.8, 39.3 | 15 each |
| deskew (schematic, all 128 codes, each held) | largest step, range (ps) | 1.90, 194.9 | 3.17, 294.7 | 1.36, 135.9 | 4, at least 70 |
| deskew (schematic, all 128 codes, each held) | range less two UI and two largest steps (ps) | 66.1 | 163.4 | 8.2 | at least 0 |
| deskew (schematic) | ck-to-ckb spacing error at codes 0, 64 and 127 (ps) | -1.8, -2.5, -2.1 | 1.6, 0.6, 1.6 | -3.9, -4.5, -4.2 | |
| model (model on schematic blocks) | clock-minus-data drift for 10 C and 1% supply (ps) | 3.63, -4.07 | 3.44, -6.47 | 2.76, -2.96 | |
| offset (schematic, seeds 1 to 30, logic's search in Icarus) | worst pad-referred offset before, after the search (mV) | 15.8, 2.28 | 19.6, 3.12 | 17.6, 2.30 | 10 after |
| offset (schematic, seeds 1 to 30, rscale 0.8 to 1.2) | worst offset after the search (mV), searches out of range of 90 | 2.80, 0 | 3.12, 0 | 2.30, 0 at rscale 0.8; 1.0 and 1.2 stop (`signoff/pending`) | 10, 0 |
| latency (schematic delays, logic on the model) | transmit to receive word register (word clocks) | | 3.83 | | 5 at ss |
| channel (bench model) | loss at 8 GHz (dB) | 2.55 | | | 2.5 to 2.6 |
| rx_ac (schematic, rscale 0.8 to 1.2) | worst return loss from 10 MHz to 8 GHz (dB) | 15.7 | 10.9 | 11.9 | at least 10 |
| frontend (schematic, rscale 0.8 to 1.2) | replica code matching the TIA at mid, no mismatch | 29.3 to 30.7 | 33.2 to 36.8 | 29.5 to 29.8 | 24 to 40 |
| frontend (schematic, rscale 0.8 to 1.2) | R_in at mid (ohm) | 42.5 to 50.9 | 62.6 to 66.4 | 37.2 to 65.5 | 36 to 54 |
| tx (schematic) | transmit pad bits wrong of 32, line current in a one and a zero (mA) | 0, 3.68, -3.66 | 0, 2.62, -2.95 | 0, 5.14, -4.59 | 0 wrong |
| slicer (schematic, 20 mV at 0.5 V common mode) | wrong decisions of 7, resolve time rising and falling (ps) | 0, 17.9, 28.6 | 0, 25.1, 41.6 | 0, 13.6, 21.1 | 0 wrong |
| demux (schematic) | bit order found (1), lag of q0 (bits) | 1, 14 | 1, 14 | 1, 14 | order found |
| logic (Icarus on the model) | cases, failures, listed misses, unknown outputs after reset | 24, 0, 0, 0 | | | |
| logic (Icarus on the model) | phase sweep over one UI: skews trained of 32, worst chosen code from the eye centre (ps) | 32, 1.19 | 32, 1.62 | 32, 0.88 | |
| wake (schematic settling and clock restart, logic on the model) | wake to first error-free word (word clocks), trainings | 16, 0 | 18, 0 | 16, 0 | 32, 0 |
| wake (schematic) | clock cycles sent and received over 16 restart and stop phases | 34, 34 | 32, 32 | 34, 34 | equal |
| wake (schematic) | runts, shortest pulse at ck (ps) | 0, 57.5 | 0, 57.6 | 0, 56.2 | 0, 37.5 |

The logic's flow (`flow/`, the flow bench) takes `overtia_group` through the stock OpenROAD flow on ASAP7 at four
threads, with synthesis at the slow corner, repair at the slow and fast corners and 10 ps of hold margin, and times
the detailed route with its extracted parasitics at each corner with a 5% derate early and late.

| flow figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast corner (ns) | +0.0472, +0.1727 | at least 0 |
| worst hold slack, slow and fast corner (ns) | +0.0120, +0.0074 | at least 0 |
| detailed-route violations | 0 | 0 |
| derate read back from the timer, early and late (%) | 5.00 | at least 5 |
| instances after placement, after routing (fill cells apart) | 21,033, 22,795 | about 20,000 (plan) |
| peak memory of the flow's tools (GB) | 8.14 | |

Every unmet row of the specification and every part not built yet is listed in `signoff/pending`.

## Sign-off time

The run above (`bash .ci/run` on a fresh clone of commit d783532, empty HOME, 8 cores, nothing else on the
machine) took 2,171 s (36.2 minutes): 540 pytest cases in 4 s, the specification group in 1,854 s (40 of 44 items
met, the four others on the pending list) and the faults group in 316 s (4 of 4 caught), with the verdict SIGNOFF
OPEN. That is within the 60-minute ceiling and 6.2 minutes over the 30-minute aim (`signoff/pending`, ci-time). The
flow bench closed the specification group: it started 9.0 minutes into the group, when one of signoff's eight run
slots came free, and took 21.9 minutes, while every transistor bench, the offset bench's eight spread runs among
them, had ended 19.3 minutes into the group, the ff capture bench last. The faults group then ran the model bench at
three corners for the planted rx_s2d slip, and the flow bench for its planted slip.

The flow bench's minutes by stage, from the same run (four threads, sharing the machine with the transistor benches
for its first 10.3 minutes):

| stage | synthesis | check of the synthesised netlist | floorplan | placement | clock tree | global route | detailed route | extraction | timing | whole flow |
|---|---|---|---|---|---|---|---|---|---|---|
| minutes | 0.81 | 0.07 | 0.33 | 1.60 | 0.56 | 3.11 | 15.11 | 0.07 | 0.21 | 21.89 |

The flow took 64.6 CPU minutes. Each transistor bench's CPU seconds in the same run (single-threaded ngspice
workers, two at a time in the benches that run several decks):

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| capture | 416 | 391 | 602 | 800 |
| deskew | 381 | 350 | 409 | 600 |
| model, its block decks (of which the clock jitter deck) | 258 (80) | 274 (80) | 428 (139) | 600 |
| lane, block decks and lane deck | 262 and 328 | 270 and 263 | 425 and 488 | |
| offset, at the corner's rscale and at rscale 0.8, 1.0 and 1.2 | 119, 123, 123, 123 | 108, 110, 110, 109 | 162 (rscale 1.0 and 1.2 stop before printing) | |
| wake | 134 | 167 | 175 | 480 |
| latency, its own block decks | | 136 | | |
| flow, four threads (no corner) | 3,879 | | | |

In this run every bench met its budget. In the sign-off run of commit 7e1605b, where the same benches took about 1.7
times the CPU time, the capture bench took 708, 689 and 1,051 CPU s and the model's block decks 474, 444 and 731, so
both missed their budgets at ff (`signoff/pending`, bench-cpu). The logic bench prints no CPU time; it ran 2.4
minutes of wall time on two Icarus workers.

Halving the step moves the capture margins. With 1 ps instead of 2 ps at tt, seed 6's slicer-side runs at
code4_short and code122_long (tt clock extremes) read up to 1.62 ps more rank 1 setup on the odd side and up to
0.25 ps less hold. At ff the same two runs at 2 ps moved by up to 0.93 ps against the 1 ps that ff takes. The tt
capture figures therefore carry up to about 1.6 ps of integration error in setup, pessimistic, and 0.25 ps in hold,
optimistic. The clock-path run moves as well: at tt 1 ps moved its extremes by up to 0.75 ps against 2 ps, and at ff
2 ps moved them by up to 0.61 ps against 1 ps. The ss runs were not checked (`signoff/pending`, lane-step). A tt
capture run can also move by up to 0.8 ps when a clock extreme moves by a few femtoseconds, because the sources'
breakpoints move with it (design failures, Receive capture).

With every wire load doubled (`make wires2x`, datasheet, Doubled wire loads) every margin held at tt on an earlier
tree, where the timing margin fell from 0.2686 to 0.1676 UI, and at ss the lane and deskew benches stop because ck
no longer settles to one phase at deskew codes 96 to 127 (`signoff/pending`, wires2x).

Four planted faults are judged by `make check`, each a patch in `tests/faults/` applied to a copy: a search range of
inverted polarity in the logic (caught by logic_unreachable_trim), rx_tia's feedback resistor typed ten times too
large (return_loss), rx_s2d's tail decoupling capacitor wired to outp (budget_voltage at ss), and clk_2g's period
typed in ns in the flow's ps SDC, which the flow bench's check of the synthesised netlist finds before placement
(flow_setup_slow).

The eyes below were drawn by `benches/plot_eye.py` from the lanes of the sign-off run of commit aa31904 at tt, ss
and ff, an earlier tree. The horizontal line is the S2D output's zero, and the even slicer's trip point lies 14 to 17
mV below it.

![slicer-input eye at tt](doc/eye_tt.png)
![slicer-input eye at ss](doc/eye_ss.png)
![slicer-input eye at ff](doc/eye_ff.png)

## Use

| command | what it does |
|---|---|
| `make lane CORNER=tt` | runs the block simulations and the link model, trains the group on the model with the logic, then runs the transistor lane on those codes at one corner (tt when CORNER is not given); it prints bits sent, compared and in error, the eye at the threshold, the energy, the model's error against the transistor eye and the other figures above, and names any row that is missed |
| `make lane-seed2` | runs the lane bench with the transistor lane at tt with mismatch seed 2 and neighbour patterns drawn from seed 2, in `build/lane/tt-seed2` |
| `make budget CORNER=ss` | runs the block simulations of one corner, writes the link model's parameters into the run folder and prints the voltage and timing budget as a table of terms (model estimates) |
| `make deskew CORNER=ss` | runs the deskew bench at one corner: rx_deskew at every code, each held, behind the lane's spine buffer and in front of its clock loads, and the delays from the clock pad to the slicer clocks at codes 0, 64 and 127 and from the data pad to the slicer input |
| `make offset CORNER=ss` | runs the offset bench at one corner: DC sweeps and a slicer ramp for each of mismatch seeds 1 to 30, then the logic's reference searches in Icarus on those trip points; it prints the worst pad-referred offset before and after the search, per slicer with its seed, the codes found and the searches out of range |
| `make wake CORNER=ss` | runs the wake bench at one corner: settling from idle and the clock lane's stop and restart at 16 phases on transistors, then idle to data replayed by the logic on the model; it prints the settling time, the cycles sent and received, the word clocks from the wake to the first error-free word and the trainings in between |
| `make logic` | runs the logic bench: every case of `overtia_group` in Icarus under cocotb, with the link model answering the receive ports, and prints failures, cases, the flagged out-of-range trim cases and the unknown outputs after reset |
| `make wires2x` | runs the lane, capture, deskew and rx_ac benches at tt and ss with cwire as the corners set it and doubled (every estimated wire load follows cwire) and prints each margin before and after in one table; `JOBS=2` runs two benches at a time |
| `make bias-seeds` | finds the operating points of bias_gen, the front end and the clock receiver at tt over mismatch seeds 1 to 10 and prints their supply currents and the energy each implies (`LANE_ENERGY=` gives the lane's energy row at seed 1) |
| `make flow` | runs the flow bench alone (`signoff sim signoff/overtia.toml flow`): `overtia_group` through the stock OpenROAD flow on ASAP7 at four threads, detailed routing to the end, then the six flow figures, the placed and routed instance counts, the peak memory and the minutes of each stage |
| `make check` | the test command: builds the Python environment, runs pytest, runs `signoff run signoff/overtia.toml` whole, and prints `signoff/pending` |

`make check` needs the `signoff` command, which is installed on the project's machines and is the project's
sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending` with its reason. The tools used are ngspice 45 with the ASAP7 BSIM-CMG OSDI model
under `$PDK_ROOT`, GNU make, Icarus Verilog 13 for the logic bench, and Python 3.11 with numpy, scipy, matplotlib,
pytest and cocotb 2.1 in `.venv`.

## Block simulations

The model, lane and latency benches each run their own block decks at the corner and share no results, and none
of them writes a cache. Each prints the CPU time of its block decks (`blocks_cpu_s`) and of every deck (`cpu_s_`
and the deck's name). The model and lane benches run every block deck, among them two DC code sweeps, the slicer
ramp, one delay deck that steps the deskew code through 64, 0, 16, 32, 48, 80, 96, 112 and 127, and two drift
decks at code 64. The model interpolates the clock delay between those nine codes. The latency bench runs only the
decks on the path from the transmit word register to the receive word register (serializer, rise and fall
responses, noise, the delay deck and the demux deck, with the code sweeps and ramp that the delay deck's codes come
from), and its model holds crosstalk, drift and settling at zero. Every deck except the noise deck runs under the
KLU solver, because under the default solver the delay decks at ss and ff find no operating point and start from
an unsettled transient. A deck whose operating point fails under KLU runs again without it, and the bench names it
in `blocks_retried`.

The delay path's operating point is solved once, in the `operating_point` deck at 10 C above the corner, and the
delay deck and both drift decks start from it as nodesets. Without it the tt delay deck and the ff drift deck at
1.01 times vdd fell back to a transient that left the bias line nb 75 mV and 33 mV low. The delay deck reads its
first code after 22 periods and every later one over the last three of eight, the drift decks stop after 16 periods
and each drift is read against the delay deck's phase in the same window, the demux deck stops 2.1 ns after its
falling step, and the serializer deck one word after its last change (design failures, Model bench
and Bench time).

## Repository

| folder | contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file, with the reason for each size beside the device |
| netlist/ | parent levels: tx_serializer, clock_serializer, rx_frontend, rx_demux8, rx_lane, clock_lane, slice |
| benches/ | ngspice decks, the interposer model and the lane bench |
| model/ | the `overtia` Python package: link model and the project's measurements, installed into `.venv` |
| rtl/ | SystemVerilog logic of the group (`overtia_group`), with the register map in `overtia_pkg` |
| tb/ | the logic bench: `run.py` (cases, train, latency), the cocotb cases and the Icarus top level |
| flow/ | the flow bench: `run.py` runs `overtia_group` through the stock OpenROAD flow on ASAP7 with `config.mk` and `overtia_group.sdc`, checks the synthesised netlist's clocks, port delays and libraries before placement, then times the routed design at the slow and fast corners |
| signoff/ | `overtia.toml`, the copied limits, `pending` |
| tests/ | pytest, tests/cases |
| doc/ | datasheet, design review, design failures, plots |
