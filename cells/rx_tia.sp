.subckt rx_tia in out nb pb stby vdd vss

* standby control
Nis1 stbyb stby vdd vdd pmos_lvt l=20n nfin=8 $ drives the 64-fin pass gates
Nis2 stbyb stby vss vss nmos_lvt l=20n nfin=4 $ drives the 64-fin pass gates
Cw_stbyb stbyb vss {cwire}

* gain stage
Nm1 out gate vss vss nmos_slvt l=20n nfin=400 $ 8 mA rest at vgs near 0.44 V, over 2x the 3.4 mA peak line current
Rf out in {125*rscale} $ sets R_in near 45 ohm with a pad-to-out gain near -1.7 small signal

* gate level shift
* The gate sits about 90 mV above the pad, so M1 keeps about 2 mA in a zero instead of dropping below its threshold.
Rg gate in {200*rscale} $ 90 mV shift at 0.47 mA, pole with the 21 fF gate capacitance near 35 GHz
Nm4a gate pb vdd vdd pmos_lvt l=20n nfin=8 $ tenth of the shift current, always on
Nm4b gate pbs vdd vdd pmos_lvt l=20n nfin=74 $ nine tenths of the 0.47 mA shift current, cut in standby
Cw_gate gate vss {cwire}

* load
Nm2a out pb vdd vdd pmos_lvt l=20n nfin=130 $ tenth of the load source, always on
Nm2b out pbs vdd vdd pmos_lvt l=20n nfin=1170 $ nine tenths of the 8 mA load source, cut in standby

* active bias
Nm3a in nb vss vss nmos_slvt l=20n nfin=2 $ tenth of the sink, always on
Nm3b in nbs vss vss nmos_slvt l=20n nfin=21 $ nine tenths of the 0.48 mA sink that takes back the shift current, cut in standby

* bias decoupling
* The caps sit on pb and nb, not behind the pass gates, because a cap charged to the rail in standby
* would pull the shared bias nodes down by charge sharing on wake.
Cdp pb vdd {0.2p*cscale} $ holds the load gates still against out through the gate capacitance
Cdn nb vss {0.2p*cscale} $ holds the sink gates still against in through the gate capacitance

* gate switches for the standby legs
Ngp1 pbs stbyb pb vss nmos_lvt l=20n nfin=64 $ low enough resistance that pbs stays quiet above 5 GHz
Ngp2 pbs stby pb vdd pmos_lvt l=20n nfin=64 $ pmos half of the pass gate
Ngp3 pbs stbyb vdd vdd pmos_lvt l=20n nfin=2 $ holds the cut legs off
Ngn1 nbs stbyb nb vss nmos_lvt l=20n nfin=16 $ the sink gate is small, so 16 fins keep nbs quiet
Ngn2 nbs stby nb vdd pmos_lvt l=20n nfin=16 $ pmos half of the pass gate
Ngn3 nbs stby vss vss nmos_lvt l=20n nfin=2 $ holds the cut legs off
Cw_pbs pbs vss {cwire}
Cw_nbs nbs vss {cwire}

.ends
