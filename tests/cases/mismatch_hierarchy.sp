* two-level hierarchy for the delvtrand table tests

.SUBCKT inv a y vdd vss
Nm1 y a vss vss nmos_lvt l=20n nfin=2 $ pull-down
Nm2 y a vdd vdd pmos_lvt l=20n
+ nfin=3
.ENDS

.subckt block in out vdd vss
xa in mid vdd vss inv
xb mid out vdd vss inv
Nm3 out in vss vss nmos_lvt l=20n nfin = 1
Cw_mid mid vss {cwire}
.ends

.subckt lane in out vdd vss
xfirst in mid vdd vss inv
Xblk mid out vdd vss block
.ends
