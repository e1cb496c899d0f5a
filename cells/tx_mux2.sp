.subckt tx_mux2 d0 d1 ck ckb q vdd vss

* d0 latch, open while ck high
Na_tn an ck d0 vss nmos_lvt l=20n nfin=2     $ input pass, settles within a quarter 8 GHz period at ss
Na_tp an ckb d0 vdd pmos_lvt l=20n nfin=2    $ pairs the nmos pass device
Na1_p anb an vdd vdd pmos_lvt l=20n nfin=1   $ internal, drives one inverter
Na1_n anb an vss vss nmos_lvt l=20n nfin=1   $ internal, drives one inverter
Na2_p a anb vdd vdd pmos_lvt l=20n nfin=3    $ drives the select gate and the keeper
Na2_n a anb vss vss nmos_lvt l=20n nfin=2    $ drives the select gate and the keeper
Na_kn an ckb a vss nmos_lvt l=20n nfin=1     $ keeper, minimum
Na_kp an ck a vdd pmos_lvt l=20n nfin=1      $ keeper, minimum

* d1 first latch, open while ck high
Nb_tn bn ck d1 vss nmos_lvt l=20n nfin=2     $ same as the d0 latch
Nb_tp bn ckb d1 vdd pmos_lvt l=20n nfin=2    $ same as the d0 latch
Nb1_p bnb bn vdd vdd pmos_lvt l=20n nfin=1   $ internal, drives one inverter
Nb1_n bnb bn vss vss nmos_lvt l=20n nfin=1   $ internal, drives one inverter
Nb2_p b1 bnb vdd vdd pmos_lvt l=20n nfin=3   $ drives the second latch and the keeper
Nb2_n b1 bnb vss vss nmos_lvt l=20n nfin=2   $ drives the second latch and the keeper
Nb_kn bn ckb b1 vss nmos_lvt l=20n nfin=1    $ keeper, minimum
Nb_kp bn ck b1 vdd pmos_lvt l=20n nfin=1     $ keeper, minimum

* d1 second latch, open while ck low
Nc_tn cn ckb b1 vss nmos_lvt l=20n nfin=2    $ half-period shift, same pass size
Nc_tp cn ck b1 vdd pmos_lvt l=20n nfin=2     $ pairs the nmos pass device
Nc1_p cnb cn vdd vdd pmos_lvt l=20n nfin=1   $ internal, drives one inverter
Nc1_n cnb cn vss vss nmos_lvt l=20n nfin=1   $ internal, drives one inverter
Nc2_p b cnb vdd vdd pmos_lvt l=20n nfin=3    $ drives the select gate and the keeper
Nc2_n b cnb vss vss nmos_lvt l=20n nfin=2    $ drives the select gate and the keeper
Nc_kn cn ck b vss nmos_lvt l=20n nfin=1      $ keeper, minimum
Nc_kp cn ckb b vdd pmos_lvt l=20n nfin=1     $ keeper, minimum

* select, d0 while ck low and d1 while ck high
Ns0_n x ckb a vss nmos_lvt l=20n nfin=3      $ sets the output edge, wider than the latch pass
Ns0_p x ck a vdd pmos_lvt l=20n nfin=3       $ pairs the nmos select device
Ns1_n x ck b vss nmos_lvt l=20n nfin=3       $ same as the d0 select
Ns1_p x ckb b vdd pmos_lvt l=20n nfin=3      $ same as the d0 select

* output buffer
No1_p xb x vdd vdd pmos_lvt l=20n nfin=2     $ light load on the select node
No1_n xb x vss vss nmos_lvt l=20n nfin=2     $ light load on the select node
No2_p q xb vdd vdd pmos_lvt l=20n nfin=5     $ next mux input or driver logic, 4 to 6 fF at 16 Gb/s
No2_n q xb vss vss nmos_lvt l=20n nfin=4     $ next mux input or driver logic, 4 to 6 fF at 16 Gb/s

Cw_an an vss {cwire}
Cw_anb anb vss {cwire}
Cw_a a vss {cwire}
Cw_bn bn vss {cwire}
Cw_bnb bnb vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_cn cn vss {cwire}
Cw_cnb cnb vss {cwire}
Cw_b b vss {cwire}
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
.ends tx_mux2
