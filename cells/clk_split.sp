.subckt clk_split in ck ckb vdd vss

* shared input stage
Nmi0p a in vdd vdd pmos_lvt l=20n nfin=2 $ light load on the delay line output
Nmi0n a in vss vss nmos_lvt l=20n nfin=2 $ light load on the delay line output

* true branch, pass gate stands in for one inverter delay
Nmtgn a vdd b vss nmos_lvt l=20n nfin=2 $ on-resistance near a 2-fin inverter so b tracks c
Nmtgp a vss b vdd pmos_lvt l=20n nfin=2 $ pairs the nmos so both edges pass at full swing
Nmo1p ck b vdd vdd pmos_lvt l=20n nfin=6 $ drives one slicer clock and a divider input
Nmo1n ck b vss vss nmos_lvt l=20n nfin=6 $ drives one slicer clock and a divider input

* complement branch
Nmi2p c a vdd vdd pmos_lvt l=20n nfin=2 $ same size as the pass gate it matches
Nmi2n c a vss vss nmos_lvt l=20n nfin=2 $ same size as the pass gate it matches
Nmo2p ckb c vdd vdd pmos_lvt l=20n nfin=6 $ mirrors the true output driver
Nmo2n ckb c vss vss nmos_lvt l=20n nfin=6 $ mirrors the true output driver

* weak cross coupling pulls the two crossings together
Nmx1p c b vdd vdd pmos_lvt l=20n nfin=1 $ weak, a quarter of the branch drive
Nmx1n c b vss vss nmos_lvt l=20n nfin=1 $ weak, a quarter of the branch drive
Nmx2p b c vdd vdd pmos_lvt l=20n nfin=1 $ weak, a quarter of the branch drive
Nmx2n b c vss vss nmos_lvt l=20n nfin=1 $ weak, a quarter of the branch drive

* wire load
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends
