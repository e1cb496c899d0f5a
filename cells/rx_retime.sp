.subckt rx_retime d ck ckb q vdd vss

* master, open while ck high
Nma1 maa d vdd vdd pmos_lvt l=20n nfin=2 $ a 1-fin stack missed a falling input in a 56 ps ck high at ss
Nma2 mam ckb maa vdd pmos_lvt l=20n nfin=2 $ clocked input switch, sized with Nma1
Nma3 mam ck mab vss nmos_lvt l=20n nfin=1 $ clocked input switch
Nma4 mab d vss vss nmos_lvt l=20n nfin=1 $ one gate load on the slicer SR output
Nma5 ma mam vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave input and the keeper
Nma6 ma mam vss vss nmos_lvt l=20n nfin=2 $ drives the slave input and the keeper
Nma7 mac ma vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nma8 mam ck mac vdd pmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nma9 mam ckb mae vss nmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nma10 mae ma vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* slave, open while ck low, q changes on the rising edge of ckb
Nsa1 saa ma vdd vdd pmos_lvt l=20n nfin=2 $ two fins keep clock to q under 17 ps at ss
Nsa2 sam ck saa vdd pmos_lvt l=20n nfin=2 $ clocked input switch
Nsa3 sam ckb sab vss nmos_lvt l=20n nfin=2 $ clocked input switch
Nsa4 sab ma vss vss nmos_lvt l=20n nfin=2 $ two fins keep clock to q under 17 ps at ss
Nsa5 q sam vdd vdd pmos_lvt l=20n nfin=2 $ drives the first demux rank and the keeper
Nsa6 q sam vss vss nmos_lvt l=20n nfin=2 $ drives the first demux rank and the keeper
Nsa7 sac q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nsa8 sam ckb sac vdd pmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nsa9 sam ck sae vss nmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nsa10 sae q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* wire load
Cw_maa maa vss {cwire}
Cw_mab mab vss {cwire}
Cw_mam mam vss {cwire}
Cw_mac mac vss {cwire}
Cw_mae mae vss {cwire}
Cw_ma ma vss {cwire}
Cw_saa saa vss {cwire}
Cw_sab sab vss {cwire}
Cw_sam sam vss {cwire}
Cw_sac sac vss {cwire}
Cw_sae sae vss {cwire}
.ends
