.subckt clk_div2 ck ckb rb q qb vdd vss

* reset polarity
Nrst_p rst rb vdd vdd pmos_lvt l=20n nfin=1  $ static control, minimum
Nrst_n rst rb vss vss nmos_lvt l=20n nfin=1  $ static control, minimum

* master, open while ck low
Nm_tn m ckb qb vss nmos_lvt l=20n nfin=2  $ writes the keeper pair within a quarter period at ss
Nm_tp m ck qb vdd pmos_lvt l=20n nfin=2   $ pairs the nmos pass device
Nmb_tn mb ckb q vss nmos_lvt l=20n nfin=2  $ same as the true side for matched q and qb
Nmb_tp mb ck q vdd pmos_lvt l=20n nfin=2   $ same as the true side
Nmk1_p mb m vdd vdd pmos_lvt l=20n nfin=1  $ keeper, minimum so the write wins
Nmk1_n mb m vss vss nmos_lvt l=20n nfin=1  $ keeper, minimum
Nmk2_p m mb vdd vdd pmos_lvt l=20n nfin=1  $ keeper, minimum
Nmk2_n m mb vss vss nmos_lvt l=20n nfin=1  $ keeper, minimum

* reset gating between master and slave
Nna_p1 bm m vdd vdd pmos_lvt l=20n nfin=2    $ drives the slave write through one pass gate
Nna_p2 bm rb vdd vdd pmos_lvt l=20n nfin=2   $ reset holds bm high
Nna_n1 bm m na vss nmos_lvt l=20n nfin=3     $ two in series, sized up to match the nor
Nna_n2 na rb vss vss nmos_lvt l=20n nfin=3   $ series pair with the one above
Nno_p1 bmb mb no vdd pmos_lvt l=20n nfin=3   $ two in series, sized up to match the nand
Nno_p2 no rst vdd vdd pmos_lvt l=20n nfin=3  $ series pair with the one above
Nno_n1 bmb mb vss vss nmos_lvt l=20n nfin=2  $ matches the nand pull-down strength
Nno_n2 bmb rst vss vss nmos_lvt l=20n nfin=2 $ reset holds bmb low

* slave, open while ck high
Ns_tn s ck bm vss nmos_lvt l=20n nfin=2    $ writes the slave keeper pair
Ns_tp s ckb bm vdd pmos_lvt l=20n nfin=2   $ pairs the nmos pass device
Nsb_tn sb ck bmb vss nmos_lvt l=20n nfin=2 $ same as the true side
Nsb_tp sb ckb bmb vdd pmos_lvt l=20n nfin=2 $ same as the true side
Nsk1_p sb s vdd vdd pmos_lvt l=20n nfin=1  $ keeper, minimum so the write wins
Nsk1_n sb s vss vss nmos_lvt l=20n nfin=1  $ keeper, minimum
Nsk2_p s sb vdd vdd pmos_lvt l=20n nfin=1  $ keeper, minimum
Nsk2_n s sb vss vss nmos_lvt l=20n nfin=1  $ keeper, minimum

* asynchronous reset, works with the clock stopped
Nrs_p s rb vdd vdd pmos_lvt l=20n nfin=2   $ overpowers the minimum keeper
Nrs_n sb rst vss vss nmos_lvt l=20n nfin=2 $ overpowers the minimum keeper

* outputs
Nq_p q s vdd vdd pmos_lvt l=20n nfin=5     $ about 10 fF of clock pins at 4 GHz, pmos weaker per fin
Nq_n q s vss vss nmos_lvt l=20n nfin=4     $ about 10 fF of clock pins at 4 GHz
Nqb_p qb sb vdd vdd pmos_lvt l=20n nfin=5  $ same as q for matched edges
Nqb_n qb sb vss vss nmos_lvt l=20n nfin=4  $ same as q

Cw_rst rst vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_bm bm vss {cwire}
Cw_bmb bmb vss {cwire}
Cw_na na vss {cwire}
Cw_no no vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
.ends clk_div2
