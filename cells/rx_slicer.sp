.subckt rx_slicer inp inn ck q qb vdd vss

* sense amplifier
Nmt ts ck vss vss nmos_lvt l=20n nfin=8 $ tail, resolves 20 mV within 46 ps at ss and a 0.55 V common mode
Nm1 xa inp ts vss nmos_lvt l=20n nfin=8 $ input pair, gm for 20 mV at a 0.45 to 0.55 V common mode
Nm2 xb inn ts vss nmos_lvt l=20n nfin=8 $ input pair, matches Nm1
Nm3 outa outb xa vss nmos_lvt l=20n nfin=4 $ regeneration, half the pair to keep the output nodes light
Nm4 outb outa xb vss nmos_lvt l=20n nfin=4 $ regeneration, matches Nm3
Nm5 outa outb vdd vdd pmos_lvt l=20n nfin=2 $ regeneration, sized with Nm3
Nm6 outb outa vdd vdd pmos_lvt l=20n nfin=2 $ regeneration, matches Nm5

* reset
Nm7 outa ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within a 34 ps ck low at ss, where 1 fin left 20 mV undecided
Nm8 outb ck vdd vdd pmos_lvt l=20n nfin=2 $ matches Nm7
Nm9 xa ck vdd vdd pmos_lvt l=20n nfin=2 $ precharges the pair drains so no memory is left
Nm10 xb ck vdd vdd pmos_lvt l=20n nfin=2 $ precharges the pair drains so no memory is left

* nand set-reset latch, outa low sets q
* With outa's device on top of the stack, the latch state decided whether its source was held low, and the
* unequal load on outa and outb held the last decision against 20 to 25 mV at ff and 105 C.
Nm11 q outa vdd vdd pmos_lvt l=20n nfin=2 $ drives the demux input and the other gate
Nm12 q qb vdd vdd pmos_lvt l=20n nfin=2 $ drives the demux input and the other gate
Nm13 sl1 outa vss vss nmos_lvt l=20n nfin=2 $ stacked pulldown at the bottom, so outa's load is the same in either latch state
Nm14 q qb sl1 vss nmos_lvt l=20n nfin=2 $ stacked pulldown, same strength as the pmos
Nm15 qb outb vdd vdd pmos_lvt l=20n nfin=2 $ mirrors Nm11
Nm16 qb q vdd vdd pmos_lvt l=20n nfin=2 $ mirrors Nm12
Nm17 sl2 outb vss vss nmos_lvt l=20n nfin=2 $ mirrors Nm13
Nm18 qb q sl2 vss nmos_lvt l=20n nfin=2 $ mirrors Nm14

* wire load
Cw_ts ts vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_outa outa vss {cwire}
Cw_outb outb vss {cwire}
Cw_sl1 sl1 vss {cwire}
Cw_sl2 sl2 vss {cwire}
.ends
