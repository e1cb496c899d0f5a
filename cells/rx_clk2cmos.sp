.subckt rx_clk2cmos inp inn hold out stby vdd vss

* enables
Nme1p sbar stby vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nme1n sbar stby vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nme2p hx1 hold vdd vdd pmos_lvt l=20n nfin=1 $ static nor of hold and stby
Nme3p hnor stby hx1 vdd pmos_lvt l=20n nfin=1 $ static nor of hold and stby
Nme2n hnor hold vss vss nmos_lvt l=20n nfin=1 $ static nor of hold and stby
Nme3n hnor stby vss vss nmos_lvt l=20n nfin=1 $ static nor of hold and stby
Nme4p hs hnor vdd vdd pmos_lvt l=20n nfin=2 $ feeds the output gate, held high while hold or stby
Nme4n hs hnor vss vss nmos_lvt l=20n nfin=2 $ feeds the output gate

* differential stage with mirror load
Nmt ts sbar vss vss nmos_lvt l=20n nfin=4 $ tail, the mirror pole must pass 8 GHz with equal edges, off in standby
Nm1 d1 inp ts vss nmos_lvt l=20n nfin=4 $ input pair, gain for 100 mV at 8 GHz
Nm2 y inn ts vss nmos_lvt l=20n nfin=4 $ input pair, matches Nm1
Nm3 d1 d1 vdd vdd pmos_lvt l=20n nfin=4 $ mirror diode, sets the output level near the inverter threshold
Nm4 y d1 vdd vdd pmos_lvt l=20n nfin=4 $ mirror output, matches Nm3

* rail restore
* The first inverter trips above the middle of the slow edges of y, which moves ckb about 6 ps (ss) and 5 ps (tt)
* closer to ck. That centres the ck-to-ckb spacing error of the lane clocking, which grows with deskew code, over
* the codes the sweep can train.
Nm5 z y vdd vdd pmos_lvt l=20n nfin=5 $ strong pull-up lifts the trip above the amplifier output centre
Nm6 z y vss vss nmos_lvt l=20n nfin=2 $ weak pull-down, with Nm5 sets the trip
Nm7 zb z vdd vdd pmos_lvt l=20n nfin=2 $ restores the edge before the gate
Nm8 zb z vss vss nmos_lvt l=20n nfin=2 $ restores the edge before the gate
Nm9 w zb vdd vdd pmos_lvt l=20n nfin=4 $ sharpens the edge into the output gate
Nm10 w zb vss vss nmos_lvt l=20n nfin=4 $ sharpens the edge into the output gate

* output nor, low while hold or stby
Nm11 ox hs vdd vdd pmos_lvt l=20n nfin=8 $ series pmos, twice the single-device size
Nm12 out w ox vdd pmos_lvt l=20n nfin=8 $ series pmos, drives the spine buffer input
Nm13 out w vss vss nmos_lvt l=20n nfin=4 $ drives the spine buffer input
Nm14 out hs vss vss nmos_lvt l=20n nfin=4 $ holds the output low

* wire load
Cw_sbar sbar vss {cwire}
Cw_hx1 hx1 vss {cwire}
Cw_hnor hnor vss {cwire}
Cw_hs hs vss {cwire}
Cw_ts ts vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_y y vss {cwire}
Cw_z z vss {cwire}
Cw_zb zb vss {cwire}
Cw_w w vss {cwire}
Cw_ox ox vss {cwire}
.ends
