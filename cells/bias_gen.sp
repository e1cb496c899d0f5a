.subckt bias_gen nb pb stby vdd vss

* stby is not used here. The core keeps its full current in standby so that nb and pb hold their levels,
* and every cell cuts nine tenths of its own mirrors.

* core
Nmn1 nc nc vss vss nmos_slvt l=20n nfin=8 $ 37 uA at tt, low density keeps it near weak inversion
Nmn2 pc nc rs vss nmos_slvt l=20n nfin=32 $ 4x the diode so that the loop has one stable nonzero point
Nmp1 nc pc vdd vdd pmos_lvt l=20n nfin=6 $ mirror into the nmos diode
Nmp2 pc pc vdd vdd pmos_lvt l=20n nfin=6 $ core pmos diode, 37 uA in six lvt fins at tt
Rs rs vss {2k*rscale} $ sets the core current
Cw_rs rs vss {cwire}
Cw_nc nc vss {cwire}
Cw_pc pc vss {cwire}

* outputs
* Each output has its own diode, fed with 3 to 4 times the core current (129 uA into nb and 111 uA into pb
* at tt), so the charge that the cells' mirror gates share with nb and pb on wake is restored quickly and never
* reaches the core loop.
Nmp3 nb pc vdd vdd pmos_lvt l=20n nfin=24 $ 4x the core pmos, 129 uA at tt against the core's 35 uA
Nmn3 nb nb vss vss nmos_slvt l=20n nfin=6 $ nb unit, about 43 uA per two slvt fins at tt
Nmn4 pb nc vss vss nmos_slvt l=20n nfin=24 $ 3x the core nmos, feeds the pb diode
Nmp4 pb pb vdd vdd pmos_lvt l=20n nfin=18 $ pb unit, 37 uA per six lvt fins as in the core

* start-up
Nms1 sp1 vss vdd vdd pmos_rvt l=20n nfin=1 $ weakest pull-up, stacked twice
Nms2 su vss sp1 vdd pmos_rvt l=20n nfin=1 $ second of the weak stack
Nms3 su nb vss vss nmos_lvt l=20n nfin=4 $ overpowers the weak stack once nb is up (nc sits too low for it)
Nms4 pc su nc vss nmos_lvt l=20n nfin=2 $ kicks current from the pmos diode into the nmos diode
Cw_sp1 sp1 vss {cwire}
Cw_su su vss {cwire}

.ends
