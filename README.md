# overtia

overtia is the data and clock slice of a die-to-die link between chiplets on a silicon interposer. One data lane
carries 16 Gb/s single-ended NRZ beside a forwarded 8 GHz half-rate clock, and sixteen data lanes share one clock lane
to form a group. The circuits are hand-written ngspice subcircuits on the ASAP7 0.7 V FinFET models.

The receiver termination is a shunt-feedback NMOS transimpedance amplifier with active bias, after Park and Chan
Carusone, A 20-Gb/s Coaxial Cable Receiver Analog Front-End in 90-nm CMOS Technology, Section III.A. Each slicer phase
compares the TIA output with a quarter-size replica whose bias code is that phase's offset trim, so the trim adds no
node to the signal path. The clock is received by a copy of the data receiver, so skew and latency come from matched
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

The lane figures are schematic transistor simulations in ngspice with mismatch seed 1, made by the lane bench
(`benches/lane.py --lane`) in `make check`'s `signoff run signoff/overtia.toml` at the corner named, on a fresh
clone of commit e1b4f05 (the balanced rx_deskew on 36 switch lines from the logic, behind a spine of two predrivers
and 24 clk_buf). That commit carried a bias_gen core of four times the fins, which was not kept: in the same run
the capture bench's clock-path deck found no operating point at ss, and the earlier core is back in `cells/`
(design failures, Front-end current over mismatch). On the tree with the earlier core, `signoff sim
signoff/overtia.toml capture --corner ss` met capture setup and hold at 26.2 and 55.7 ps (schematic, seeds 1 to
10); no whole run of that tree was made. The figures below are from the run of e1b4f05 and therefore from the
larger core, which raised the energy row at tt from 0.705 to 0.753 pJ/bit. The lane's
replica and deskew codes are the ones that the logic (`rtl/`) found when it trained the group on the link model of
that corner. The budget figures are estimates from the link model, fitted to block simulations of the same corner
by the model bench. The specification's limit is given where it has one.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| replica codes even, odd, clock and deskew code (trained on the model) | 27, 30, 31, 53 | 40, 42, 44, 16 | 24, 26, 29, 77 | |
| PRBS7 bits compared at 16 Gb/s | 140 | 139 | 139 | at least 127 |
| bit errors | 0 | 0 | 0 | 0 |
| slicer-input eye height (mV, differential, inner opening) | 586.5 | 506.7 | 594.5 | 80 at ss |
| slicer-input eye width at the even slicer's trip point (UI) | 0.903 | 0.767 | 0.949 | 0.55 at ss |
| even slicer's trip point, seed 1 (mV of S2D output) | -15.1 | -14.3 | -16.7 | |
| slicer clock edge to its bit's crossings, early and late worst (ps) | 28.5, 26.4 | 19.7, 23.7 | 29.2, 29.2 | |
| ck jitter against the data launches, early and late peak (ps) | 2.69, 1.85 | 5.21, 5.94 | 1.56, 1.44 | |
| model eye against transistor eye, larger error (%) | 7.3 | 8.5 | 4.3 | 20 |
| energy (pJ/bit) | 0.753 | 0.648 | 1.010 | 1.0 at tt |
| lane deck CPU time (CPU s a simulated bit, shared machine) | 7.58 | 6.01 | 11.09 | |
| voltage margin at 1e-12, smaller side (mV, model estimate) | 112.4 | 85.6 | 73.0 | at least 0 |
| timing margin at 1e-12, twice the smaller side (UI, model estimate) | 0.261 | -0.084 | 0.357 | at least 0 |

Both margins are one-sided and count each term once, on the side it costs (datasheet, Link budget). The voltage
margin is the ones side at every corner. The timing margin assumes 0.5 ps rms random jitter on each clock and data
edge and removes the sampling edge's measured jitter peaks with no Q. It is missed at ss, where from a 24.5 ps half
width each side loses 10.1 ps of clock-minus-data drift, the early side a 5.2 ps jitter peak that the clock trace's
neighbours put on the forwarded clock and 6.1 ps of random terms, the late side a 5.9 ps peak and 5.3 ps
(`signoff/pending`). The margins printed
before this budget (0.472, 0.421 and 0.521 UI) took each shift of the sampling point once from the whole width.
The stretch row timing_margin_stretch (0.4 UI) is printed and gates nothing, and it is missed at every corner.

`make lane-seed2` runs the tt lane with mismatch seed 2 and neighbour patterns drawn from seed 2, the lane that
made errors before rx_retime was added. After the delay path gained rx_retime's clock gates it trained to codes 27,
25 and 28 and deskew code 61, compared 140 bits with no error, and gave a 606.8 mV, 0.937 UI eye, a model error of
2.4% and 0.697 pJ/bit (schematic lane, 659 CPU s, 2.95 CPU s a simulated bit).

| block bench | figure | tt | ss | ff | limit |
|---|---|---|---|---|---|
| capture (schematic, seeds 1 to 10, 20 mV setup and largest-overdrive hold, both clock extremes at deskew codes 4 and 122) | worst setup, worst hold (ps) | 35.1, 45.5 | 23.9, 57.5 | 37.1, 41.1 | 15 each |
| deskew (schematic, all 128 codes) | largest step, range (ps) | 2.14, 194.4 | 3.51, 294.6 | 1.46, 135.5 | 4, at least 70 |
| deskew (schematic, all 128 codes) | range less two UI and two largest steps (ps) | 65.1 | 162.6 | 7.6 | at least 0 |
| deskew (schematic) | ck-to-ckb spacing error at codes 0, 64 and 127 (ps) | -2.2, -1.4, -0.8 | 3.0, 3.1, 2.7 | -2.5, -2.7, -2.5 | |
| model (model on schematic blocks) | clock-minus-data drift for 10 C and 1% supply (ps) | 3.72, -4.53 | 3.60, -6.44 | 3.24, -2.47 | |
| offset (schematic, seeds 1 to 30, logic's search in Icarus) | worst pad-referred offset before, after the search (mV) | 32.5, 3.19 | 70.5, 4.50 | 33.3, 3.60 | 10 after |
| latency (schematic delays, logic on the model) | transmit to receive word register (word clocks) | | 3.83 | | 5 at ss |
| channel (bench model) | loss at 8 GHz (dB) | 2.55 | | | 2.5 to 2.6 |
| rx_ac (schematic, rscale 0.8 to 1.2) | worst return loss from 10 MHz to 8 GHz (dB) | 15.7 | 10.9 | 11.9 | at least 10 |
| frontend (schematic, rscale 0.8 to 1.2) | replica code matching the TIA at mid, no mismatch | 25.6 to 42.8 | 46.9 to 64 | 17.4 to 29.7 | 24 to 40 (design target) |
| frontend (schematic, rscale 0.8 to 1.2) | R_in at mid (ohm) | 42.3 to 52.0 | 62.8 to 66.5 | 36.6 to 68.6 | 36 to 54 (design target) |
| tx (schematic) | transmit pad bits wrong of 32, line current in a one and a zero (mA) | 0, 3.68, -3.66 | 0, 2.62, -2.95 | 0, 5.14, -4.59 | 0 wrong |
| slicer (schematic, 20 mV at 0.5 V common mode) | wrong decisions of 7, resolve time rising and falling (ps) | 0, 17.9, 28.6 | 0, 25.1, 41.6 | 0, 13.6, 21.1 | 0 wrong |
| demux (schematic) | bit order found (1), lag of q0 (bits) | 1, 14 | 1, 14 | 1, 14 | order found |
| logic (Icarus on the model) | cases, failures, listed misses, unknown outputs after reset | 20, 0, 0, 0 | | | |
| logic (Icarus on the model) | phase sweep over one UI: skews trained of 32, worst chosen code from the eye centre (ps) | 32, 1.19 | 32, 1.28 | 32, 0.83 | |
| wake (schematic settling and clock restart, logic on the model) | wake to first error-free word (word clocks), trainings | 17, 0 | 19, 0 | 17, 0 | 32, 0 |
| wake (schematic) | clock cycles sent and received over 16 restart and stop phases | 34, 34 | 32, 32 | 34, 34 | equal |
| wake (schematic) | runts, shortest pulse at ck (ps) | 0, 57.7 | 0, 58.7 | 0, 55.8 | 0, 37.5 |

The logic bench's ff phase sweep was a listed miss on the earlier line (range 109.9 ps at ff). On the balanced line
every one of the 32 skews trains at every corner, and the case is no longer listed.

Every unmet row of the specification and every part not built yet is listed in `signoff/pending`. A whole
`make check` on a fresh clone of commit e1b4f05 with an empty HOME ran its specification group in 3,908 s (65
minutes) on 8 cores, over the 60-minute ceiling, and stopped the capture bench at ss as above. The earlier sign-off
run of commit aa31904 took 2,725 s (45 minutes). The CPU seconds of each bench were these (every bench with
single-threaded workers, at a machine load of 10 to 12 in the run of e1b4f05):

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| capture, e1b4f05 (aa31904) | 2,159 (1,418) | stopped (1,346) | 3,271 (1,990) | 800 |
| deskew | 713 (504) | 668 (440) | 744 (573) | 600 |
| model, its own block decks | 1,067 (730) | 1,031 (688) | 1,684 (1,343) | 600 |
| lane, block decks and lane deck | 1,047 and 1,061 | 1,017 and 835 | 1,619 and 1,541 | |
| offset | 451 (227) | 418 (207) | 599 (303) | |
| wake | 446 (329) | 294 (243) | 633 (467) | 480 |
| latency, its own block decks | | 420 (281) | | |

The capture bench runs the whole capture path for seed 1 and the slicer side for seeds 2 to 10 at four clock
conditions, and the model's block decks include the clock jitter deck, so neither meets its budget
(`signoff/pending`, bench-cpu). In the run of e1b4f05 the ff lane and the ff capture bench closed the
specification group, and the faults group then reran the model bench at three corners for the planted rx_s2d
slip. The flow bench is not part of `make check` (`make flow`, `signoff/pending`).

The capture runs now stop closer to the last bit: the slicer-side runs 0.25 ns after it instead of 0.5 ns, and
the whole-path runs 1.1 ns after it instead of 1.5 ns. At tt every sampling edge that follows the last data change
of a slicer-side run comes within 20 ps of the end of the bits, and the last word of a whole-path run changes 0.7 to
0.8 ns after it. The bench refuses a run in which a slicer output or the retimed bit changes with no sampling edge
after it inside the window. Read again over the waveforms of the 40 capture runs at tt from before the change,
every margin of every run came out the same with the shorter windows. The capture runs take 7.7% fewer time points
at tt (80,280 against 86,931 on the slicer side, 14,821 against 15,998 on the whole path), and the clock-path run
is unchanged (7,062). The bench now prints the CPU seconds of its levels deck, its clock path (code sweep and
clock-path run), its whole-path runs and its slicer-side runs. The model bench's block decks are unchanged.

The tables compare both benches before and after, from `signoff sim signoff/overtia.toml capture --corner tt` (and
`--corner ss`, `--corner ff`) and `signoff sim signoff/overtia.toml model --corner tt` (and ss, ff), schematic
blocks with model estimates for the budget. Every run, before and after, was made on the earlier rx_deskew behind
eight spine buffers, so the tables compare the benches and not the design as built. The runs before are of commit
099da25 at tt. At ss and ff the only figures before are the clock extremes that the datasheet then gave (Receive
capture) and what this page and `signoff/pending`
give from the sign-off run of commit 5fdc4a4 (worst setup and hold, margins, the ss early-side terms and CPU
seconds, the last taken with three corners side by side); the rest of that run's output was not kept. No figure
moved at tt, and at ss and ff every figure kept from before came out the same. Every run shared the machine with
two other benches, so the CPU seconds of unchanged decks moved by up to 40% between runs (the model's delay deck
took 232 and 167 CPU s at tt, its settling deck 30 and 41), more than the cut itself, and the time points are the
firmer measure.

The capture bench:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| clock replica code | 28 | 28 |  | 41 |  | 24 |
| code 4: ck high, shortest and longest (ps) | 59.9, 63.2 | 59.9, 63.2 | 55.6, 70.9 | 55.6, 70.9 | 57.8, 58.8 | 57.8, 58.8 |
| code 4: ck period, shortest and longest (ps) | 123.2, 128.0 | 123.2, 128.0 | 118.6, 131.9 | 118.6, 131.9 | 124.4, 125.9 | 124.4, 125.9 |
| code 4: ckb high, shortest and longest (ps) | 63.7, 66.6 | 63.7, 66.6 | 61.9, 71.3 | 61.9, 71.3 | 67.0, 67.9 | 67.0, 67.9 |
| code 4: ckb rise after ck fall, ckb fall after ck rise (ps) | 0.5, 1.7 | 0.5, 1.7 |  | 0.7, 2.6 |  | 0.5, 1.3 |
| code 4: clock edge (ps), periods read | 8.7, 23 | 8.7, 23 |  | 11.6, 23 |  | 7.1, 23 |
| code 122: ck high, shortest and longest (ps) | 76.0, 79.7 | 76.0, 79.7 | 67.8, 82.0 | 67.8, 82.0 | 75.4, 76.5 | 75.4, 76.5 |
| code 122: ck period, shortest and longest (ps) | 122.8, 127.2 | 122.8, 127.2 | 115.7, 131.5 | 115.7, 131.5 | 124.2, 125.8 | 124.2, 125.8 |
| code 122: ckb high, shortest and longest (ps) | 46.6, 49.4 | 46.6, 49.4 | 46.1, 57.5 | 46.1, 57.5 | 49.4, 50.3 | 49.4, 50.3 |
| code 122: ckb rise after ck fall, ckb fall after ck rise (ps) | 0.6, 1.7 | 0.6, 1.7 |  | 0.7, 2.6 |  | 0.5, 1.3 |
| code 122: clock edge (ps), periods read | 8.6, 23 | 8.6, 23 |  | 11.6, 23 |  | 7.0, 23 |
| slicer input common mode (V), small and large overdrive (mV) | 0.534, 20.0, 426.1 | 0.534, 20.0, 426.1 |  | 0.458, 20.0, 309.3 |  | 0.582, 20.0, 512.0 |
| retime: setup, hold (ps) | 35.6, 55.3 | 35.6, 55.3 |  | 23.1, 50.0 |  | 38.2, 57.7 |
| rank1 even: setup, hold (ps) | 43.0, 55.8 | 43.0, 55.8 |  | 32.6, 50.1 |  | 48.1, 54.5 |
| rank1 odd: setup, hold (ps) | 28.3, 47.7 | 28.3, 47.7 |  | 16.4, 48.8 |  | 36.2, 42.6 |
| rank2: setup, hold (ps) | 109.5, 124.5 | 109.5, 124.5 |  | 97.4, 92.1 |  | 113.5, 118.9 |
| rank3: setup, hold (ps) | 234.1, 230.8 | 234.1, 230.8 |  | 215.9, 202.8 |  | 238.8, 243.0 |
| word: setup, hold (ps) | 372.4, 505.0 | 372.4, 505.0 |  | 379.1, 475.0 |  | 371.6, 515.8 |
| retime small: setup, hold (ps) | 35.6, 57.4 | 35.6, 57.4 |  | 23.1, 53.0 |  | 38.2, 59.3 |
| retime large: setup, hold (ps) | 40.6, 55.3 | 40.6, 55.3 |  | 30.0, 50.0 |  | 42.3, 57.7 |
| rank1 odd small: setup, hold (ps) | 28.3, 47.7 | 28.3, 47.7 |  | 16.4, 48.8 |  | 36.2, 42.6 |
| rank1 odd large: setup, hold (ps) | 35.5, 58.1 | 35.5, 58.1 |  | 23.4, 52.9 |  | 41.8, 56.3 |
| code4 short: setup, hold (ps) | 35.6, 47.7 | 35.6, 47.7 |  | 23.1, 48.8 |  | 38.2, 42.6 |
| code4 long: setup, hold (ps) | 38.9, 59.1 | 38.9, 59.1 |  | 30.5, 64.0 |  | 39.2, 55.4 |
| code122 short: setup, hold (ps) | 38.1, 61.9 | 38.1, 61.9 |  | 35.3, 60.3 |  | 39.0, 59.7 |
| code122 long: setup, hold (ps) | 28.3, 55.3 | 28.3, 55.3 |  | 16.4, 50.0 |  | 36.2, 57.7 |
| worst setup, worst hold (ps) | 28.3, 47.7 | 28.3, 47.7 | 16.4, 48.8 | 16.4, 48.8 | 36.2, 42.6 | 36.2, 42.6 |
| CPU s: levels, clock path, whole path, slicer side |  | 2, 276, 364, 863 |  | 1, 292, 433, 915 |  | 2, 550, 436, 720 |
| CPU s of the bench (cpu_s) | 1,535 | 1,506 | 1,617 | 1,642 | 2,326 | 1,708 |
| wall s of the bench on 2 workers (wall_s) | 944 | 909 |  | 971 |  | 1,138 |
| time points of the capture runs: slicer side, whole path, clock path | 86,931, 15,998, 7,062 | 80,280, 14,821, 7,062 |  | 79,560, 14,680, 7,036 |  | 127,478, 23,637, 12,094 |
| wall s of `signoff sim` | 945 | 910 |  | 972 |  | 1,139 |

The model bench, in the same runs:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| search codes out of range, code reference | 0, 33 | 0, 33 |  | 0, 46 |  | 0, 29 |
| replica step, mid level, mid level error (mV) | -13.15, 7.29, 97.52 | -13.15, 7.29, 97.52 |  | -9.00, 1.78, -4.31 |  | -12.87, 3.30, 134.65 |
| levels low and high (mV), gain | -430.343, 249.874, 2.004 | -430.343, 249.874, 2.004 |  | -273.600, 285.792, 1.665 |  | -472.083, 209.371, 1.943 |
| noise rms (mV) | 7.049 | 7.049 |  | 6.083 |  | 6.458 |
| offsets even, odd, clock (mV) | -87.45, -56.92, -23.75 | -87.45, -56.92, -23.75 |  | -61.84, -41.61, -31.17 |  | -88.83, -53.27, -3.96 |
| trip points even, odd, clock (mV), sensitivity (mV) | -15.924, -0.517, 34.534, 0.416 | -15.924, -0.517, 34.534, 0.416 |  | -14.254, 0.380, 12.979, 0.415 |  | -16.651, -1.357, 47.941, 0.413 |
| data delay even, odd, pad to slicer (ps) | 67.57, 67.45, 10.02 | 67.57, 67.45, 10.02 |  | 78.75, 78.38, 13.40 |  | 59.92, 59.68, 8.29 |
| ck delay at codes 0 and 127, ckb at code 0 (ps) | 396.45, 548.59, 395.76 | 396.45, 548.59, 395.76 |  | 513.40, 740.42, 507.47 |  | 320.71, 431.55, 318.54 |
| duty ck, ckb | 0.5609, 0.4478 | 0.5609, 0.4478 |  | 0.5044, 0.5115 |  | 0.5523, 0.4492 |
| drift for 10 C and 1% supply (ps) | 3.68, -4.33 | 3.68, -4.33 |  | 4.09, -6.37 |  | 3.09, -2.92 |
| serializer and demux delay (ps) | 484.5, 1,914.1 | 484.5, 1,914.1 |  | 480.4, 1,928.5 |  | 486.9, 1,907.3 |
| settling (ns), crosstalk peak (mV) | 2.867, 4.614 | 2.867, 4.614 |  | 4.123, 6.802 |  | 2.039, 4.285 |
| clock jitter early, late, TIE p-p (ps) | 2.64, 1.80, 4.53 | 2.64, 1.80, 4.53 |  | 7.12, 5.50, 9.83 |  | 1.66, 1.59, 3.37 |
| jitter edges read, jitter deck CPU s | 79, 267 | 79, 204 | -, 229 | 79, 185 | -, 382 | 79, 353 |
| voltage margin (mV), timing margin (UI) | 109.14, 0.1336 | 109.14, 0.1336 | 84.3, -0.203 | 84.33, -0.2032 | 69.5, 0.183 | 69.45, 0.1827 |
| ones side: worst case, residual, crosstalk, sensitivity, noise, margin (mV) | 169.49, -2.69, -7.69, -0.42, -49.55, 109.14 | 169.49, -2.69, -7.69, -0.42, -49.55, 109.14 |  | 138.32, -0.65, -10.16, -0.42, -42.76, 84.33 |  | 121.63, -2.08, -4.29, -0.41, -45.40, 69.45 |
| zeros side: worst case, residual, crosstalk, sensitivity, noise, margin (mV) | 439.67, -10.46, -10.41, -0.42, -49.55, 368.83 | 439.67, -10.46, -10.41, -0.42, -49.55, 368.83 |  | 270.20, -8.35, -12.50, -0.42, -42.76, 206.18 |  | 478.00, -10.79, -5.93, -0.41, -45.40, 415.47 |
| early side: half width, centring, deskew step, drift, duty, aperture, jitter, random, margin (ps) | 28.62, -0.10, -0.71, -8.01, -5.26, -2.50, -2.64, -5.23, 4.17 | 28.62, -0.10, -0.71, -8.01, -5.26, -2.50, -2.64, -5.23, 4.17 | 24.5, -, -, -10.5, -, -, -7.1, -6.1, -6.35 | 24.51, -0.69, -0.99, -10.46, -2.96, -2.50, -7.12, -6.14, -6.35 |  | 28.62, -0.06, -0.54, -6.01, -6.97, -2.50, -1.66, -5.17, 5.71 |
| late side: half width, centring, deskew step, drift, duty, aperture, jitter, random, margin (ps) | 28.62, -0.00, -0.71, -8.01, -5.26, -2.50, -1.80, -5.08, 5.26 | 28.62, -0.00, -0.71, -8.01, -5.26, -2.50, -1.80, -5.08, 5.26 |  | 24.51, -0.00, -0.99, -10.46, -2.96, -2.50, -5.50, -5.29, -3.20 |  | 28.62, -0.00, -0.54, -6.01, -6.97, -2.50, -1.59, -5.06, 5.95 |
| blocks retried, transient operating points | 1, 0 | 1, 0 |  | 0, 0 |  | 0, 0 |
| CPU s: delay, drift temp, drift supply | 232, 67, 100 | 167, 62, 110 |  | 157, 55, 47 |  | 313, 102, 80 |
| CPU s: demux, ramp, settle, serializer | 74, 30, 30, 19 | 53, 20, 41, 26 |  | 46, 16, 23, 15 |  | 85, 17, 40, 19 |
| CPU s: crosstalk left, right, rise, fall | 19, 16, 12, 7 | 18, 19, 10, 11 |  | 11, 14, 7, 5 |  | 13, 11, 5, 6 |
| CPU s: dc nominal, dc seed, noise | 8, 2, 1 | 6, 2, 1 |  | 1, 2, 0 |  | 1, 1, 1 |
| CPU s of the block decks (blocks_cpu_s) | 882 | 749 | 740 | 583 | 1,251 | 1,047 |
| wall s of the block decks on 2 workers | 448 | 384 |  | 298 |  | 533 |
| wall s of `signoff sim` | 450 | 387 |  | 300 |  | 534 |

Neither bench meets its budget. The capture bench's clock-path run alone takes 276 to 292 CPU s at tt and ss and
550 at ff, where it takes 1 ps steps, and each of its 36 slicer-side runs needs its start-up, 16 bits at 20 mV and
16 at the largest overdrive. In the runs before, the worst margin of some run came from the last bits at 20 mV and
from the second half of the bits at the largest overdrive, and the worst hold (47.7 ps at tt) from the first rank 1
edge after the dividers leave reset. Two seeds' paths in one deck cost 47% more than the two decks apart, and a
4 ps step stalls at tt (design failures). The model's block decks took 583 CPU s at ss in this run against 740 in
the sign-off run, with the same decks. At tt their jitter, delay and drift decks alone take 543 to 666 CPU s, and
reading the jitter deck over fewer edges or the delay decks' first code earlier moves their figures.

Halving the step moves the capture margins. With 1 ps instead of 2 ps at tt, seed 6's slicer-side runs at
code4_short and code122_long (tt clock extremes) read up to 1.62 ps more rank 1 setup on the odd side and up to
0.25 ps less hold, for 73.1 CPU s against 58.0. At ff the same two runs at 2 ps moved by up to 0.93 ps against the
1 ps that ff takes. The tt capture figures therefore carry up to about 1.6 ps of integration error in setup,
pessimistic, and 0.25 ps in hold, optimistic. The clock-path run moves as well: at tt 1 ps moved its extremes by up
to 0.75 ps against 2 ps, and at ff 2 ps (257 CPU s instead of 550) moved them by up to 0.61 ps against 1 ps. The ss
runs were not checked (`signoff/pending`, lane-step).

With every wire load doubled (`make wires2x`, datasheet, Doubled wire loads) every margin holds at tt, where the
timing margin falls from 0.2686 to 0.1676 UI, and at ss the lane and deskew benches stop because ck no longer
settles to one phase at deskew codes 96 to 127 (`signoff/pending`, wires2x). Three planted faults are judged by
`make check`: a search range of inverted polarity in the logic (logic_unreachable_trim), rx_tia's feedback
resistor typed ten times too large (return_loss), and rx_s2d's tail decoupling capacitor wired to outp, which
drives budget_voltage to -14.4 mV at ss with the model bench running to the end (`signoff sim signoff/overtia.toml
model --corner ss` in a patched copy of commit edc0cb2, model on schematic blocks; -12.8 mV at ss, 27.7 mV at tt
and 32.0 mV at ff with the larger bias core). The flow's planted slip (clk_2g's period typed in ns) waits with its bench.

The eyes below were drawn by `benches/plot_eye.py` from the lanes of the sign-off run of commit aa31904 at tt, ss
and ff. The horizontal line is the S2D output's zero, and the even slicer's trip point lies 14 to 17 mV below it.

![slicer-input eye at tt](doc/eye_tt.png)
![slicer-input eye at ss](doc/eye_ss.png)
![slicer-input eye at ff](doc/eye_ff.png)

## Use

| command | what it does |
|---|---|
| `make lane CORNER=tt` | runs the block simulations and the link model, trains the group on the model with the logic, then runs the transistor lane on those codes at one corner (tt when CORNER is not given); it prints bits sent, compared and in error, the eye at the threshold, the energy, the model's error against the transistor eye and the other figures above, and names any row that is missed |
| `make lane-seed2` | runs the lane bench with the transistor lane at tt with mismatch seed 2 and neighbour patterns drawn from seed 2, in `build/lane/tt-seed2` |
| `make budget CORNER=ss` | runs the block simulations of one corner, writes the link model's parameters into the run folder and prints the voltage and timing budget as a table of terms (model estimates) |
| `make deskew CORNER=ss` | runs the deskew bench at one corner: rx_deskew at every code behind the lane's spine buffer and in front of its clock loads, and the delays from the clock pad to the slicer clocks at codes 0, 64 and 127 and from the data pad to the slicer input |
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
an unsettled transient. A deck whose operating point fails under KLU (the tt drift deck at 1.01 times vdd) runs
again without it, and the bench names it in `blocks_retried`.

The delay decks carry rx_lane's loads on ck and ckb: both slicers, rx_retime's clock gates, the first divider and
the lane's wire capacitance. One delay deck replaced two decks of five codes that each ran the 3 ns settling
segment at code 64. Each later code is read over the last three of eight periods instead of ten, and the demux
deck stops 2.3 ns after its falling step instead of 3 ns. Read from the earlier runs' waveforms, the phases after
eight periods lie within 0.03 ps of those after ten at tt, ss and ff, and the demux delay read from a run cut 2.0
ns after the fall is the same at every corner.

The table compares the model bench before and after these changes, from `signoff sim signoff/overtia.toml model
--corner tt` and `--corner ss` (schematic block decks, model figures), on a tree older than both the balanced
rx_deskew and the wider spine. The runs before were made on the tree with the store removed, so every deck ran in
the bench itself. The codes are those at which seed 1's chains cross their trip points in the search at the mid
level.

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| voltage margin (mV) | 63.32 | 63.32 | 33.90 | 33.90 |
| timing margin (UI) | 0.4724 | 0.4721 | 0.4209 | 0.4111 |
| model eye at the level centre, height (mV) and width at the threshold (ps) | 277.41, 58.03 | 277.41, 58.03 | 141.64, 50.99 | 141.64, 50.99 |
| search codes even, odd, clock | 25.79, 28.12, 30.64 | 25.79, 28.12, 30.64 | 38.93, 41.08, 42.34 | 38.93, 41.08, 42.34 |
| data delay to the even slicer input (ps) | 67.46 | 67.57 | 78.64 | 78.75 |
| ck delay at codes 0 and 127 (ps) | 394.17, 546.22 | 396.16, 548.32 | 510.01, 737.22 | 513.05, 740.05 |
| ck duty cycle at code 64 | 0.5626 | 0.5620 | 0.5062 | 0.5055 |
| drift for 10 C and for 1% supply (ps) | 3.83, -4.10 | 3.68, -4.34 | 3.77, -6.32 | 4.08, -6.38 |
| serializer and demux delay (ps) | 484.5, 1914.0 | 484.5, 1914.0 | 480.4, 1927.6 | 480.4, 1928.4 |
| block decks' CPU time (s) | 577 | 510 | 497 | 440 |
| block decks' wall time on 2 workers (s) | 295 | 267 | 255 | 224 |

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

The machine was shared with other simulations while these runs were made, so the CPU time of a deck whose text
did not change varied by up to a factor of two between runs (rise 6 and 11 s at tt, settling 18 to 31 s). The
table gives each deck of the model bench at tt in CPU s, before the changes, with the single delay deck at ten
periods a code and the clock loads, and after every change.

| deck | before | single delay deck | after |
|---|---|---|---|
| delay (delay_low and delay_high before) | 147 + 146 | 216 | 190 |
| demux | 67 | 70 | 59 |
| drift_temp, drift_supply | 47, 54 | 65, 59 | 62, 69 |
| settle | 31 | 18 | 26 |
| ramp | 21 | 19 | 21 |
| serializer | 17 | 17 | 25 |
| crosstalk_left, crosstalk_right | 12, 15 | 14, 11 | 13, 16 |
| rise, fall | 7, 7 | 6, 6 | 11, 8 |
| dc_nominal, dc_seed, noise | 4, 1, 1 | 4, 2, 1 | 6, 2, 1 |
| total | 577 | 507 | 510 |

`signoff sim signoff/overtia.toml latency --corner ss` ran its nine decks in 293 CPU s (189 s of wall time) and
counted 3.83 word clocks from the transmit to the receive word register, as it did with ten periods a code (284 CPU
s).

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
