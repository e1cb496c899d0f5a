.subckt clock_lane in code5 code4 code3 code2 code1 code0 nb pb stby hold spine vdd vss

* receiver, a copy of the data front end
Xtia in tia nb pb stby vdd vss rx_tia
Xreplica replica code5 code4 code3 code2 code1 code0 nb pb stby vdd vss rx_replica
Xs2d replica tia outp outn nb stby vdd vss rx_s2d

* The second pair is held in standby and only loads the tia and replica as the odd pair does in a data lane.
Xs2d_load replica tia loadp loadn nb vdd vdd vss rx_s2d

Xcmos outp outn hold cmos stby vdd vss rx_clk2cmos

* spine
* Eight buffers left the spine between 0.05 and 0.59 V at ss, so its high pulse shrank with the clock's duty
* cycle and the first pulse after a rest reached ck as a runt. Two predrivers and 24 buffers restore full swing.
Xspine_pre cmos spine_in vdd vss clk_buf
Xspine_pre1 cmos spine_in vdd vss clk_buf
Xspine0 spine_in spine vdd vss clk_buf
Xspine1 spine_in spine vdd vss clk_buf
Xspine2 spine_in spine vdd vss clk_buf
Xspine3 spine_in spine vdd vss clk_buf
Xspine4 spine_in spine vdd vss clk_buf
Xspine5 spine_in spine vdd vss clk_buf
Xspine6 spine_in spine vdd vss clk_buf
Xspine7 spine_in spine vdd vss clk_buf
Xspine8 spine_in spine vdd vss clk_buf
Xspine9 spine_in spine vdd vss clk_buf
Xspine10 spine_in spine vdd vss clk_buf
Xspine11 spine_in spine vdd vss clk_buf
Xspine12 spine_in spine vdd vss clk_buf
Xspine13 spine_in spine vdd vss clk_buf
Xspine14 spine_in spine vdd vss clk_buf
Xspine15 spine_in spine vdd vss clk_buf
Xspine16 spine_in spine vdd vss clk_buf
Xspine17 spine_in spine vdd vss clk_buf
Xspine18 spine_in spine vdd vss clk_buf
Xspine19 spine_in spine vdd vss clk_buf
Xspine20 spine_in spine vdd vss clk_buf
Xspine21 spine_in spine vdd vss clk_buf
Xspine22 spine_in spine vdd vss clk_buf
Xspine23 spine_in spine vdd vss clk_buf

* Fifteen lane clock inputs (one clk_buf input each, 0.29 fF by charge at tt) and the spine wire, 640 um
* for sixteen lanes at a 40 um pitch at an estimated 0.2 fF/um, lumped at the spine driver. The 128 fF of wire
* scales with cwire and is written as a change from 132 fF, so the corners' cwire gives exactly 132 fF.
Cspine_lanes spine vss {(132f+128f*(cwire/0.15f-1))*cscale}

Cw_tia tia vss {cwire}
Cw_replica replica vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_loadp loadp vss {cwire}
Cw_loadn loadn vss {cwire}
Cw_cmos cmos vss {cwire}
Cw_spine_in spine_in vss {cwire}
.ends clock_lane
