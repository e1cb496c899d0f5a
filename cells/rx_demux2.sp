.subckt rx_demux2 d ck q0 q1 vdd vss

* local clock phases
Nmc1p ckb ck vdd vdd pmos_lvt l=20n nfin=2 $ one gate load on the divider output
Nmc1n ckb ck vss vss nmos_lvt l=20n nfin=2 $ one gate load on the divider output
Nmc2p ckt ckb vdd vdd pmos_lvt l=20n nfin=4 $ drives ten clocked gates
Nmc2n ckt ckb vss vss nmos_lvt l=20n nfin=4 $ drives ten clocked gates

* earlier bit, held from the falling edge
Nmla1 laa d vdd vdd pmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmla2 lam ckb laa vdd pmos_lvt l=20n nfin=1 $ clocked input switch
Nmla3 lam ckt lab vss nmos_lvt l=20n nfin=1 $ clocked input switch
Nmla4 lab d vss vss nmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmla5 ha lam vdd vdd pmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmla6 ha lam vss vss nmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmla7 lac ha vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmla8 lam ckt lac vdd pmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmla9 lam ckb lae vss nmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmla10 lae ha vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* retiming master
Nmma1 maa ha vdd vdd pmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmma2 mam ckt maa vdd pmos_lvt l=20n nfin=1 $ clocked input switch
Nmma3 mam ckb mab vss nmos_lvt l=20n nfin=1 $ clocked input switch
Nmma4 mab ha vss vss nmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmma5 pa mam vdd vdd pmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmma6 pa mam vss vss nmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmma7 mac pa vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmma8 mam ckb mac vdd pmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmma9 mam ckt mae vss nmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmma10 mae pa vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* retiming slave, q0 changes on the rising edge
Nmsa1 saa pa vdd vdd pmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmsa2 sam ckb saa vdd pmos_lvt l=20n nfin=1 $ clocked input switch
Nmsa3 sam ckt sab vss nmos_lvt l=20n nfin=1 $ clocked input switch
Nmsa4 sab pa vss vss nmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmsa5 q0 sam vdd vdd pmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmsa6 q0 sam vss vss nmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmsa7 sac q0 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmsa8 sam ckt sac vdd pmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmsa9 sam ckb sae vss nmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmsa10 sae q0 vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* later bit, master
Nmmb1 mba d vdd vdd pmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmmb2 mbm ckt mba vdd pmos_lvt l=20n nfin=1 $ clocked input switch
Nmmb3 mbm ckb mbb vss nmos_lvt l=20n nfin=1 $ clocked input switch
Nmmb4 mbb d vss vss nmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmmb5 pb mbm vdd vdd pmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmmb6 pb mbm vss vss nmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmmb7 mbc pb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmmb8 mbm ckb mbc vdd pmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmmb9 mbm ckt mbe vss nmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmmb10 mbe pb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* later bit slave, q1 changes on the rising edge
Nmsb1 sba pb vdd vdd pmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmsb2 sbm ckb sba vdd pmos_lvt l=20n nfin=1 $ clocked input switch
Nmsb3 sbm ckt sbb vss nmos_lvt l=20n nfin=1 $ clocked input switch
Nmsb4 sbb pb vss vss nmos_lvt l=20n nfin=1 $ clocked input, 4 GHz at most so one fin is enough
Nmsb5 q1 sbm vdd vdd pmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmsb6 q1 sbm vss vss nmos_lvt l=20n nfin=2 $ drives the next latch and the feedback
Nmsb7 sbc q1 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmsb8 sbm ckt sbc vdd pmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmsb9 sbm ckb sbe vss nmos_lvt l=20n nfin=1 $ keeper switch, off while transparent
Nmsb10 sbe q1 vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* wire load
Cw_ckb ckb vss {cwire}
Cw_ckt ckt vss {cwire}
Cw_laa laa vss {cwire}
Cw_lab lab vss {cwire}
Cw_lam lam vss {cwire}
Cw_lac lac vss {cwire}
Cw_lae lae vss {cwire}
Cw_maa maa vss {cwire}
Cw_mab mab vss {cwire}
Cw_mam mam vss {cwire}
Cw_mac mac vss {cwire}
Cw_mae mae vss {cwire}
Cw_saa saa vss {cwire}
Cw_sab sab vss {cwire}
Cw_sam sam vss {cwire}
Cw_sac sac vss {cwire}
Cw_sae sae vss {cwire}
Cw_mba mba vss {cwire}
Cw_mbb mbb vss {cwire}
Cw_mbm mbm vss {cwire}
Cw_mbc mbc vss {cwire}
Cw_mbe mbe vss {cwire}
Cw_sba sba vss {cwire}
Cw_sbb sbb vss {cwire}
Cw_sbm sbm vss {cwire}
Cw_sbc sbc vss {cwire}
Cw_sbe sbe vss {cwire}
Cw_ha ha vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
.ends
