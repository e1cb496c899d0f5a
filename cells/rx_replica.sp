.subckt rx_replica out code5 code4 code3 code2 code1 code0 nb pb stby vdd vss

* standby control
Nis1 stbyb stby vdd vdd pmos_lvt l=20n nfin=2 $ drives pass gates only
Nis2 stbyb stby vss vss nmos_lvt l=20n nfin=2 $ drives pass gates only
Cw_stbyb stbyb vss {cwire}

* quarter of rx_tia
Nm1 out gate vss vss nmos_slvt l=20n nfin=100 $ quarter of the tia input device, same current density
Rf out in {500*rscale} $ 4x the tia feedback resistor
Rg gate in {800*rscale} $ 4x the tia shift resistor
Nm4a gate pb vdd vdd pmos_lvt l=20n nfin=2 $ quarter of the tia always-on shift leg
Nm4b gate pbs vdd vdd pmos_lvt l=20n nfin=18 $ quarter of the tia standby-cut shift leg, rounded down
Cw_in in vss {cwire}
Cw_gate gate vss {cwire}

* line copy
* The tia's output at mid carries the line current that flows there through R_F, so the replica takes a
* quarter of it from a copy of the transmitter at mid and the trace.
Nlu lu stby vdd vdd pmos_lvt l=20n nfin=50 $ one tx_driver slice device, off in standby
Nld ld stbyb vss vss nmos_lvt l=20n nfin=36 $ one tx_driver slice device, off in standby
Rlu lu in {334*rscale} $ slice resistor and eight times the trace's 10.5 ohm, so both legs give a quarter of the line
Rld ld in {334*rscale} $ as Rlu
Cw_lu lu vss {cwire}
Cw_ld ld vss {cwire}

* load
Nm2a out pb vdd vdd pmos_lvt l=20n nfin=32 $ quarter of the tia always-on load leg
Nm2b out pbs vdd vdd pmos_lvt l=20n nfin=293 $ quarter of the tia standby-cut load leg

* active bias, fixed part
Nm3a in nb vss vss nmos_slvt l=20n nfin=1 $ always-on sink, one fin is the smallest
Nm3b in nbs vss vss nmos_slvt l=20n nfin=5 $ with the always-on fin, a quarter of the tia sink rounded up

* trim: code legs sink code*lsb and the pmos source returns 32*lsb, so code 32 is the scaled tia
Nc5 c5 nbs vss vss nmos_slvt l=20n nfin=32 $ 32 lsb
Nc4 c4 nbs vss vss nmos_slvt l=20n nfin=16 $ 16 lsb
Nc3 c3 nbs vss vss nmos_slvt l=20n nfin=8 $ 8 lsb
Nc2 c2 nbs vss vss nmos_slvt l=20n nfin=4 $ 4 lsb
Nc1 c1 nbs vss vss nmos_slvt l=20n nfin=2 $ 2 lsb
Nc0 c0 nbs vss vss nmos_slvt l=20n nfin=1 $ lsb, one fin on the unit gate voltage
Ns5 in code5 c5 vss nmos_lvt l=20n nfin=64 $ 2x its leg keeps the leg saturated at ss, so it tracks the return
Ns4 in code4 c4 vss nmos_lvt l=20n nfin=32 $ 2x its leg
Ns3 in code3 c3 vss nmos_lvt l=20n nfin=16 $ 2x its leg
Ns2 in code2 c2 vss nmos_lvt l=20n nfin=8 $ 2x its leg
Ns1 in code1 c1 vss nmos_lvt l=20n nfin=4 $ 2x its leg
Ns0 in code0 c0 vss nmos_lvt l=20n nfin=2 $ 2x its leg
Nco in pbs vdd vdd pmos_lvt l=20n nfin=100 $ returns 32 lsb, centre codes 29 to 37 over corner and rscale
Cw_c5 c5 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c0 c0 vss {cwire}

* bias decoupling, kept off the switched nodes as in rx_tia
Cdp pb vdd {0.05p*cscale} $ quarter of the tia decoupling
Cdn nb vss {0.1p*cscale} $ more than a quarter because the code bank hangs on nbs

* gate switches for the standby legs
Ngp1 pbs stbyb pb vss nmos_lvt l=20n nfin=16 $ quarter of the tia pass gate
Ngp2 pbs stby pb vdd pmos_lvt l=20n nfin=16 $ pmos half of the pass gate
Ngp3 pbs stbyb vdd vdd pmos_lvt l=20n nfin=2 $ holds the cut legs off
Ngn1 nbs stbyb nb vss nmos_lvt l=20n nfin=8 $ larger than a quarter for the code bank load
Ngn2 nbs stby nb vdd pmos_lvt l=20n nfin=8 $ pmos half of the pass gate
Ngn3 nbs stby vss vss nmos_lvt l=20n nfin=2 $ holds the cut legs off and the code bank with them
Cw_pbs pbs vss {cwire}
Cw_nbs nbs vss {cwire}

.ends
