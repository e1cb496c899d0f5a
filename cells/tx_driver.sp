.subckt tx_driver d mid oe pad vdd vss

* static controls
Noe_p oeb oe vdd vdd pmos_lvt l=20n nfin=1     $ static, minimum
Noe_n oeb oe vss vss nmos_lvt l=20n nfin=1     $ static, minimum
Nmd_p midb mid vdd vdd pmos_lvt l=20n nfin=1   $ static, minimum
Nmd_n midb mid vss vss nmos_lvt l=20n nfin=1   $ static, minimum

* upper group gates, pull up in mid mode
* pgu = not(oe and (d or mid))
Nau_p1 pgu1 oe vdd vdd pmos_lvt l=20n nfin=3   $ static leg, same as the data leg
Nau_p2 pgu1 d pua vdd pmos_lvt l=20n nfin=6    $ two in series, doubled for a 3-fin equivalent
Nau_p3 pua mid vdd vdd pmos_lvt l=20n nfin=6   $ series with the data leg
Nau_n1 pgu1 d nua vss nmos_lvt l=20n nfin=4    $ two in series, doubled for a 2-fin equivalent
Nau_n2 pgu1 mid nua vss nmos_lvt l=20n nfin=4  $ parallel to the data leg
Nau_n3 nua oe vss vss nmos_lvt l=20n nfin=4    $ series with the data leg
* ngu = not(d or mid or oeb)
Nbu_p1 ngu1 d pub vdd pmos_lvt l=20n nfin=9    $ three in series, tripled for a 3-fin equivalent
Nbu_p2 pub mid puc vdd pmos_lvt l=20n nfin=9   $ series with the data leg
Nbu_p3 puc oeb vdd vdd pmos_lvt l=20n nfin=9   $ series with the data leg
Nbu_n1 ngu1 d vss vss nmos_lvt l=20n nfin=2    $ data leg, 2-fin equivalent
Nbu_n2 ngu1 mid vss vss nmos_lvt l=20n nfin=1  $ static leg
Nbu_n3 ngu1 oeb vss vss nmos_lvt l=20n nfin=1  $ static leg

* lower group gates, pull down in mid mode
* pgd = not(d and oe and midb)
Nad_p1 pgd1 d vdd vdd pmos_lvt l=20n nfin=3    $ data leg, 3-fin equivalent
Nad_p2 pgd1 oe vdd vdd pmos_lvt l=20n nfin=1   $ static leg
Nad_p3 pgd1 midb vdd vdd pmos_lvt l=20n nfin=1 $ static leg
Nad_n1 pgd1 d nda vss nmos_lvt l=20n nfin=6    $ three in series, tripled for a 2-fin equivalent
Nad_n2 nda oe ndb vss nmos_lvt l=20n nfin=6    $ series with the data leg
Nad_n3 ndb midb vss vss nmos_lvt l=20n nfin=6  $ series with the data leg
* ngd = not((d and midb) or oeb)
Nbd_p1 ngd1 oeb pdb vdd pmos_lvt l=20n nfin=6  $ two in series, doubled for a 3-fin equivalent
Nbd_p2 pdb d vdd vdd pmos_lvt l=20n nfin=6     $ data leg
Nbd_p3 pdb midb vdd vdd pmos_lvt l=20n nfin=6  $ parallel to the data leg
Nbd_n1 ngd1 d ndc vss nmos_lvt l=20n nfin=4    $ two in series, doubled for a 2-fin equivalent
Nbd_n2 ndc midb vss vss nmos_lvt l=20n nfin=4  $ series with the data leg
Nbd_n3 ngd1 oeb vss vss nmos_lvt l=20n nfin=1  $ static leg

* predriver, two inverters per gate line, fanout about 4
Npu2_p pgu2 pgu1 vdd vdd pmos_lvt l=20n nfin=7    $ drives the last stage, fanout 4
Npu2_n pgu2 pgu1 vss vss nmos_lvt l=20n nfin=5    $ drives the last stage, fanout 4
Npu3_p pgu pgu2 vdd vdd pmos_lvt l=20n nfin=28    $ 200 output gate fins, fanout 4
Npu3_n pgu pgu2 vss vss nmos_lvt l=20n nfin=20    $ 200 output gate fins, fanout 4
Nnu2_p ngu2 ngu1 vdd vdd pmos_lvt l=20n nfin=5    $ drives the last stage, fanout 4
Nnu2_n ngu2 ngu1 vss vss nmos_lvt l=20n nfin=4    $ drives the last stage, fanout 4
Nnu3_p ngu ngu2 vdd vdd pmos_lvt l=20n nfin=20    $ 144 output gate fins, fanout 4
Nnu3_n ngu ngu2 vss vss nmos_lvt l=20n nfin=14    $ 144 output gate fins, fanout 4
Npd2_p pgd2 pgd1 vdd vdd pmos_lvt l=20n nfin=7    $ same as the upper group
Npd2_n pgd2 pgd1 vss vss nmos_lvt l=20n nfin=5    $ same as the upper group
Npd3_p pgd pgd2 vdd vdd pmos_lvt l=20n nfin=28    $ same as the upper group
Npd3_n pgd pgd2 vss vss nmos_lvt l=20n nfin=20    $ same as the upper group
Nnd2_p ngd2 ngd1 vdd vdd pmos_lvt l=20n nfin=5    $ same as the upper group
Nnd2_n ngd2 ngd1 vss vss nmos_lvt l=20n nfin=4    $ same as the upper group
Nnd3_p ngd ngd2 vdd vdd pmos_lvt l=20n nfin=20    $ same as the upper group
Nnd3_n ngd ngd2 vss vss nmos_lvt l=20n nfin=14    $ same as the upper group

* eight slices of 400 ohm, each 150 ohm of device plus 250 ohm resistor
* The resistor carries most of each slice so the impedance stays linear over the pad swing.
Nu0_p o0 pgu vdd vdd pmos_lvt l=20n nfin=50  $ 150 ohm on at 0.7 V gate drive
Nu0_n o0 ngu vss vss nmos_lvt l=20n nfin=36  $ 150 ohm on at 0.7 V gate drive
Ru0 o0 pad {250*rscale}                      $ 400 ohm slice, eight give 50 ohm
Nu1_p o1 pgu vdd vdd pmos_lvt l=20n nfin=50  $ as slice 0
Nu1_n o1 ngu vss vss nmos_lvt l=20n nfin=36  $ as slice 0
Ru1 o1 pad {250*rscale}                      $ as slice 0
Nu2_p o2 pgu vdd vdd pmos_lvt l=20n nfin=50  $ as slice 0
Nu2_n o2 ngu vss vss nmos_lvt l=20n nfin=36  $ as slice 0
Ru2 o2 pad {250*rscale}                      $ as slice 0
Nu3_p o3 pgu vdd vdd pmos_lvt l=20n nfin=50  $ as slice 0
Nu3_n o3 ngu vss vss nmos_lvt l=20n nfin=36  $ as slice 0
Ru3 o3 pad {250*rscale}                      $ as slice 0
Nd0_p o4 pgd vdd vdd pmos_lvt l=20n nfin=50  $ as slice 0
Nd0_n o4 ngd vss vss nmos_lvt l=20n nfin=36  $ as slice 0
Rd0 o4 pad {250*rscale}                      $ as slice 0
Nd1_p o5 pgd vdd vdd pmos_lvt l=20n nfin=50  $ as slice 0
Nd1_n o5 ngd vss vss nmos_lvt l=20n nfin=36  $ as slice 0
Rd1 o5 pad {250*rscale}                      $ as slice 0
Nd2_p o6 pgd vdd vdd pmos_lvt l=20n nfin=50  $ as slice 0
Nd2_n o6 ngd vss vss nmos_lvt l=20n nfin=36  $ as slice 0
Rd2 o6 pad {250*rscale}                      $ as slice 0
Nd3_p o7 pgd vdd vdd pmos_lvt l=20n nfin=50  $ as slice 0
Nd3_n o7 ngd vss vss nmos_lvt l=20n nfin=36  $ as slice 0
Rd3 o7 pad {250*rscale}                      $ as slice 0

Cw_oeb oeb vss {cwire}
Cw_midb midb vss {cwire}
Cw_pgu1 pgu1 vss {cwire}
Cw_pua pua vss {cwire}
Cw_nua nua vss {cwire}
Cw_ngu1 ngu1 vss {cwire}
Cw_pub pub vss {cwire}
Cw_puc puc vss {cwire}
Cw_pgd1 pgd1 vss {cwire}
Cw_nda nda vss {cwire}
Cw_ndb ndb vss {cwire}
Cw_ngd1 ngd1 vss {cwire}
Cw_pdb pdb vss {cwire}
Cw_ndc ndc vss {cwire}
Cw_pgu2 pgu2 vss {cwire}
Cw_ngu2 ngu2 vss {cwire}
Cw_pgd2 pgd2 vss {cwire}
Cw_ngd2 ngd2 vss {cwire}
Cw_pgu pgu vss {cwire}
Cw_ngu ngu vss {cwire}
Cw_pgd pgd vss {cwire}
Cw_ngd ngd vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_o4 o4 vss {cwire}
Cw_o5 o5 vss {cwire}
Cw_o6 o6 vss {cwire}
Cw_o7 o7 vss {cwire}
.ends tx_driver
