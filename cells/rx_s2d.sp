.subckt rx_s2d inp inn outp outn nb stby vdd vss

* standby control
Nis1 stbyb stby vdd vdd pmos_lvt l=20n nfin=2 $ drives three small gates only
Nis2 stbyb stby vss vss nmos_lvt l=20n nfin=2 $ drives three small gates only
Cw_stbyb stbyb vss {cwire}

* pair
Nm1 outn inp tail vss nmos_slvt l=20n nfin=96 $ low density keeps vgs near 0.22 V, so the tail has headroom at a 0.33 V input
Nm2 outp inn tail vss nmos_slvt l=20n nfin=96 $ matches the other side
Rlp outp vdd {620*rscale} $ 0.17 V drop puts the output common mode near 0.53 V
Rln outn vdd {620*rscale} $ matches the other side
Cw_tail tail vss {cwire}

* tail
Nm3a tail nb vss vss nmos_slvt l=20n nfin=4 $ tenth of the tail, always on
Nm3b tail nbs vss vss nmos_slvt l=20n nfin=40 $ nine tenths of the tail, oversized because it sits near triode, cut in standby
Cdn nb vss {0.05p*cscale} $ holds the tail gate still against the tail node swing, kept off nbs as in rx_tia

* gate switch for the standby leg
Ngn1 nbs stbyb nb vss nmos_lvt l=20n nfin=4 $ the tail gate is small, so 4 fins keep nbs quiet
Ngn2 nbs stby nb vdd pmos_lvt l=20n nfin=4 $ pmos half of the pass gate
Ngn3 nbs stby vss vss nmos_lvt l=20n nfin=2 $ holds the cut leg off
Cw_nbs nbs vss {cwire}

.ends
