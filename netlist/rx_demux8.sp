.subckt rx_demux8 d ck4 ck4b ck2 ck2b ck1 ck1b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Every rank runs on the complement of its divider output, so its outputs change on the falling edge and are
* centred on the next rank's sampling edges, which coincide with the rising edge. ck4, ck2 and ck1 are not used.

* 8 Gb/s to 4 Gb/s
Xrank1 d ck4b a0 a1 vdd vss rx_demux2

* 4 Gb/s to 2 Gb/s
Xrank2a a0 ck2b b0 b1 vdd vss rx_demux2
Xrank2b a1 ck2b b2 b3 vdd vss rx_demux2

* 2 Gb/s to 1 Gb/s
Xrank3a b0 ck1b q0 q4 vdd vss rx_demux2
Xrank3b b1 ck1b q2 q6 vdd vss rx_demux2
Xrank3c b2 ck1b q1 q5 vdd vss rx_demux2
Xrank3d b3 ck1b q3 q7 vdd vss rx_demux2

Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
.ends rx_demux8
