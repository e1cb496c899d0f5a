.subckt rx_frontend in nb pb stby codee5 codee4 codee3 codee2 codee1 codee0 codeo5 codeo4 codeo3 codeo2 codeo1 codeo0 evenp evenn oddp oddn vdd vss

Xtia in tiaout nb pb stby vdd vss rx_tia
Cw_tiaout tiaout vss {cwire}

* references
Xrepe refe codee5 codee4 codee3 codee2 codee1 codee0 nb pb stby vdd vss rx_replica
Xrepo refo codeo5 codeo4 codeo3 codeo2 codeo1 codeo0 nb pb stby vdd vss rx_replica
Cw_refe refe vss {cwire}
Cw_refo refo vss {cwire}

* single-ended to differential
Xs2de refe tiaout evenp evenn nb stby vdd vss rx_s2d
Xs2do refo tiaout oddp oddn nb stby vdd vss rx_s2d

.ends
