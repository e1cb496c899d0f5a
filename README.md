# overtia

overtia is the data and clock slice of a die-to-die link between chiplets on a silicon interposer. One data lane
carries 16 Gb/s single-ended NRZ beside a forwarded 8 GHz half-rate clock, and sixteen data lanes share one clock lane
to form a group. The circuits are hand-written ngspice subcircuits on the ASAP7 0.7 V FinFET models.

The receiver termination is a shunt-feedback NMOS transimpedance amplifier with active bias, after Park and Chan
Carusone, A 20-Gb/s Coaxial Cable Receiver Analog Front-End in 90-nm CMOS Technology, Section III.A. Each slicer phase
compares the TIA output with a quarter-size replica whose bias code is that phase's offset trim, so the trim adds no
node to the signal path. The clock is received by a copy of the data receiver, so skew and latency come from matched
circuits rather than a CDR.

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

Every figure is from a schematic transistor simulation in ngspice with mismatch seed 1, made by the lane bench
(`benches/lane.py`) in `make check`'s `signoff run signoff/overtia.toml` at the corner named. The specification's
limit is given where it has one. No figure is from the link model, which does not exist yet.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 bits compared at 16 Gb/s | 139 | 134 | aborts | at least 127 |
| bit errors | 0 | 0 | aborts | 0 |
| slicer-input eye height (mV, differential) | 580.9 | 497.7 | | 80 at ss |
| slicer-input eye width (UI) | 0.939 | 0.807 | | 0.55 at ss |
| sampling point to eye edges, left and right (ps) | 29.2, 24.4 | 25.9, 21.7 | | |
| energy (pJ/bit) | 0.702 | 0.615 | | 1.0 at tt |
| TIA M1 current in a one and a zero (mA) | 10.07, 2.14 | 8.74, 2.23 | | |
| lane CPU time (CPU s a simulated bit) | 4.0 | 4.7 | | |

At ff the lane transient stops at 1.38 ns with "timestep too small", so no bit is compared there. With a looser
solver tolerance in the lane deck alone, ff compared 140 bits with no error, but the eye measurement then failed
(see `doc/failures.rst`), so that run is not the sign-off figure. The channel's loss
at 8 GHz is 2.55 dB (bench model, `channel` deck, limit 2.5 to 2.6 dB). The lane costs four to five times the one
CPU second a bit that was planned, and a whole `make check` took about 21 minutes of wall time on 8 cores.
Every unmet row of the specification and every part not built yet is listed in `signoff/pending`.

The eye below was drawn by `benches/plot_eye.py` from a tt run of `benches/lane.py` outside the sign-off tool,
which gave the same figures as the tt column.

![slicer-input eye at tt](doc/eye_tt.png)

## Use

| command | what it does |
|---|---|
| `make lane CORNER=tt` | runs the block simulations and the link model, trains the group on the model with the logic, then runs the transistor lane on those codes at one corner (tt when CORNER is not given); it prints bits sent, compared and in error, the eye at the threshold, the energy, the model's error against the transistor eye and the other figures above, and names any row that is missed |
| `make budget CORNER=ss` | runs the block simulations of one corner, writes the link model's parameters into the run folder and prints the voltage and timing budget as a table of terms (model estimates) |
| `make logic` | runs the logic bench: every case of `overtia_group` in Icarus under cocotb, with the link model answering the receive ports, and prints failures, cases, the flagged out-of-range trim cases and the unknown outputs after reset |
| `make check` | the test command: builds the Python environment, runs pytest, runs `signoff run signoff/overtia.toml` whole, and prints `signoff/pending` |

`make check` needs the `signoff` command, which is installed on the project's machines and is the project's
sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending` with its reason. The tools used are ngspice 45 with the ASAP7 BSIM-CMG OSDI model
under `$PDK_ROOT`, GNU make, Icarus Verilog 13 for the logic bench, and Python 3.11 with numpy, scipy, matplotlib,
pytest and cocotb 2.1 in `.venv`.

## Repository

| folder | contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file, with the reason for each size beside the device |
| netlist/ | parent levels: tx_serializer, clock_serializer, rx_frontend, rx_demux8, rx_lane, clock_lane, slice |
| benches/ | ngspice decks, the interposer model and the lane bench |
| model/ | the `overtia` Python package: link model and the project's measurements, installed into `.venv` |
| rtl/ | SystemVerilog logic of the group (`overtia_group`), with the register map in `overtia_pkg` |
| tb/ | the logic bench: `run.py` (cases, train, latency), the cocotb cases and the Icarus top level |
| signoff/ | `overtia.toml`, the copied limits, `pending` |
| tests/ | pytest, tests/cases |
| doc/ | datasheet, design review, design failures, plots |
