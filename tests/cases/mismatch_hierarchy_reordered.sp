* the same hierarchy written in another order

.subckt lane in out vdd vss
Xblk mid out vdd vss block
xfirst in mid vdd vss inv
.ends

.subckt block in out vdd vss
Nm3 out in vss vss nmos_lvt nfin=1 l=20n
Cw_mid mid vss {cwire}
xb mid out vdd vss inv
xa in mid vdd vss inv
.ends

.subckt inv a y vdd vss
Nm2 y a vdd vdd pmos_lvt nfin=3 l=20n
Nm1 y a vss vss nmos_lvt nfin=2 l=20n
.ends
