* line stage
.subckt deskew_stage in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins keep a node loaded at code 127 fast enough for a 38 ps pulse at ss
Nn out in vss vss nmos_lvt l=20n nfin=3 $ equal to the pmos, so odd and even nodes cancel rise and fall skew
.ends deskew_stage

* line stage in front of a node with binary loads
.subckt deskew_stage_binary in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=6 $ twice the line stage, so a load on its node weighs about half
Nn out in vss vss nmos_lvt l=20n nfin=6 $ equal to the pmos
.ends deskew_stage_binary

* two units of switched load
* The transmission gate is balanced, so rising and falling edges see the same load at every code and the
* capacitor rests where a running clock leaves it.
.subckt deskew_load line on onb vdd vss cap=0.37f
Nn line on store vss nmos_slvt l=20n nfin=2 $ passes the falling edge in full
Np line onb store vdd pmos_slvt l=20n nfin=2 $ same as the nmos, passes the rising edge in full
Nh store on vdd vdd pmos_lvt l=20n nfin=1 $ holds the capacitor at vdd while off, so no node floats
Cs store vss {cap*cscale}
Cw_store store vss {cwire}
.ends deskew_load

* one unit of switched load, for the least significant bit
.subckt deskew_load_half line on onb vdd vss
Nn line on store vss nmos_slvt l=20n nfin=1 $ half the two-unit switch
Np line onb store vdd pmos_slvt l=20n nfin=1
Nh store on vdd vdd pmos_lvt l=20n nfin=1 $ holder, minimum
Cs store vss {0.1f*cscale}
Cw_store store vss {cwire}
.ends deskew_load_half

.subckt rx_deskew in out t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b t8 t8b t9 t9b t10 t10b t11 t11b
+ t12 t12b t13 t13b t14 t14b t15 t15b code2 code2b code1 code1b code0 code0b vdd vss

* The logic drives every switch line with its complement: t(k) is high for code6..code3 >= k, code2..code0 are
* the low bits.

* input skew
* A balanced line loaded at code 127 loses a pulse 38 ps high at ss, and the first pulse after a rest comes in
* narrower than the running ones. These two stages widen high pulses by about 10 ps, and the output stages take
* it back.
Nwa1 w1 in vdd vdd pmos_lvt l=20n nfin=1 $ slow rise, widens the low pulse at w1
Nwa2 w1 in vss vss nmos_lvt l=20n nfin=3 $ fast fall
Nwb1 w2 w1 vdd vdd pmos_lvt l=20n nfin=3 $ fast rise
Nwb2 w2 w1 vss vss nmos_lvt l=20n nfin=1 $ slow fall, widens the high pulse at w2

* line
Xs1 w2 n1 vdd vss deskew_stage
Xs2 n1 n2 vdd vss deskew_stage_binary
Xs3 n2 n3 vdd vss deskew_stage_binary
Xs4 n3 n4 vdd vss deskew_stage
Xs5 n4 n5 vdd vss deskew_stage
Xs6 n5 n6 vdd vss deskew_stage
Xs7 n6 n7 vdd vss deskew_stage
Xs8 n7 n8 vdd vss deskew_stage
Xs9 n8 n9 vdd vss deskew_stage
Xs10 n9 n10 vdd vss deskew_stage
Xs11 n10 n11 vdd vss deskew_stage
Xs12 n11 n12 vdd vss deskew_stage
Xs13 n12 n13 vdd vss deskew_stage
Xs14 n13 n14 vdd vss deskew_stage
Xs15 n14 n15 vdd vss deskew_stage
Xs16 n15 n16 vdd vss deskew_stage
Xs17 n16 n17 vdd vss deskew_stage
Xs18 n17 n18 vdd vss deskew_stage
Xs19 n18 n19 vdd vss deskew_stage
Xs20 n19 n20 vdd vss deskew_stage
Xs21 n20 n21 vdd vss deskew_stage
Xs22 n21 n22 vdd vss deskew_stage
Xs23 n22 n23 vdd vss deskew_stage
Xs24 n23 n24 vdd vss deskew_stage
Xs25 n24 n25 vdd vss deskew_stage
Xs26 n25 n26 vdd vss deskew_stage
Xs27 n26 n27 vdd vss deskew_stage
Xs28 n27 n28 vdd vss deskew_stage
Xs29 n28 n29 vdd vss deskew_stage
Xs30 n29 n30 vdd vss deskew_stage
Xs31 n30 n31 vdd vss deskew_stage
Xs32 n31 n32 vdd vss deskew_stage
Xs33 n32 n33 vdd vss deskew_stage
Xs34 n33 n34 vdd vss deskew_stage
Xs35 n34 n35 vdd vss deskew_stage
Xs36 n35 n36 vdd vss deskew_stage
Xs37 n36 n37 vdd vss deskew_stage
Xs38 n37 n38 vdd vss deskew_stage
Xs39 n38 n39 vdd vss deskew_stage
Xs40 n39 n40 vdd vss deskew_stage
Xs41 n40 n41 vdd vss deskew_stage
Xs42 n41 n42 vdd vss deskew_stage
Xs43 n42 n43 vdd vss deskew_stage
Xs44 n43 n44 vdd vss deskew_stage
Xs45 n44 n45 vdd vss deskew_stage
Xs46 n45 n46 vdd vss deskew_stage
Xs47 n46 n47 vdd vss deskew_stage
Xs48 n47 n48 vdd vss deskew_stage
Xs49 n48 n49 vdd vss deskew_stage
Xs50 n49 n50 vdd vss deskew_stage
Xs51 n50 n51 vdd vss deskew_stage
Xs52 n51 n52 vdd vss deskew_stage
Xs53 n52 n53 vdd vss deskew_stage
Xs54 n53 n54 vdd vss deskew_stage
Xs55 n54 n55 vdd vss deskew_stage
Xs56 n55 n56 vdd vss deskew_stage
Xs57 n56 n57 vdd vss deskew_stage
Xs58 n57 n58 vdd vss deskew_stage
Xs59 n58 n59 vdd vss deskew_stage
Xs60 n59 n60 vdd vss deskew_stage
Xs61 n60 n61 vdd vss deskew_stage
Xs62 n61 n62 vdd vss deskew_stage
Xs63 n62 n63 vdd vss deskew_stage
Xs64 n63 n64 vdd vss deskew_stage

* output, narrows high pulses by the input skew
Nx1 x n64 vdd vdd pmos_lvt l=20n nfin=4 $ fast rise; 4 fins take back the widening of the heavy n1
Nx2 x n64 vss vss nmos_lvt l=20n nfin=1 $ slow fall, light load on the last node
No1 out x vdd vdd pmos_lvt l=20n nfin=1 $ slow rise
No2 out x vss vss nmos_lvt l=20n nfin=4 $ fast fall, drives clk_split and its wire

* binary loads near the input, so a change of the low bits acts only on the edges that enter after it
* Each bit loads a node that the rising output edge pulls up and one that it pulls down, so it weighs the same on
* both edges. Bits 0 and 1 sit on the two nodes of the double stages, where one cell weighs about half.
Xb0a n2 code0 code0b vdd vss deskew_load_half
Xb0b n3 code0 code0b vdd vss deskew_load_half
Xb1a n2 code1 code1b vdd vss deskew_load
Xb1b n3 code1 code1b vdd vss deskew_load
Xb2a n1 code2 code2b vdd vss deskew_load cap=0.45f $ heavier, as n1's slow edge takes less from a load
Xb2b n4 code2 code2b vdd vss deskew_load cap=0.45f

* thermometer loads, eight units a step on four nodes, the last step nearest the input
Xl15a n5 t15 t15b vdd vss deskew_load
Xl15b n6 t15 t15b vdd vss deskew_load
Xl15c n7 t15 t15b vdd vss deskew_load
Xl15d n8 t15 t15b vdd vss deskew_load
Xl14a n9 t14 t14b vdd vss deskew_load
Xl14b n10 t14 t14b vdd vss deskew_load
Xl14c n11 t14 t14b vdd vss deskew_load
Xl14d n12 t14 t14b vdd vss deskew_load
Xl13a n13 t13 t13b vdd vss deskew_load
Xl13b n14 t13 t13b vdd vss deskew_load
Xl13c n15 t13 t13b vdd vss deskew_load
Xl13d n16 t13 t13b vdd vss deskew_load
Xl12a n17 t12 t12b vdd vss deskew_load
Xl12b n18 t12 t12b vdd vss deskew_load
Xl12c n19 t12 t12b vdd vss deskew_load
Xl12d n20 t12 t12b vdd vss deskew_load
Xl11a n21 t11 t11b vdd vss deskew_load
Xl11b n22 t11 t11b vdd vss deskew_load
Xl11c n23 t11 t11b vdd vss deskew_load
Xl11d n24 t11 t11b vdd vss deskew_load
Xl10a n25 t10 t10b vdd vss deskew_load
Xl10b n26 t10 t10b vdd vss deskew_load
Xl10c n27 t10 t10b vdd vss deskew_load
Xl10d n28 t10 t10b vdd vss deskew_load
Xl9a n29 t9 t9b vdd vss deskew_load
Xl9b n30 t9 t9b vdd vss deskew_load
Xl9c n31 t9 t9b vdd vss deskew_load
Xl9d n32 t9 t9b vdd vss deskew_load
Xl8a n33 t8 t8b vdd vss deskew_load
Xl8b n34 t8 t8b vdd vss deskew_load
Xl8c n35 t8 t8b vdd vss deskew_load
Xl8d n36 t8 t8b vdd vss deskew_load
Xl7a n37 t7 t7b vdd vss deskew_load
Xl7b n38 t7 t7b vdd vss deskew_load
Xl7c n39 t7 t7b vdd vss deskew_load
Xl7d n40 t7 t7b vdd vss deskew_load
Xl6a n41 t6 t6b vdd vss deskew_load
Xl6b n42 t6 t6b vdd vss deskew_load
Xl6c n43 t6 t6b vdd vss deskew_load
Xl6d n44 t6 t6b vdd vss deskew_load
Xl5a n45 t5 t5b vdd vss deskew_load
Xl5b n46 t5 t5b vdd vss deskew_load
Xl5c n47 t5 t5b vdd vss deskew_load
Xl5d n48 t5 t5b vdd vss deskew_load
Xl4a n49 t4 t4b vdd vss deskew_load
Xl4b n50 t4 t4b vdd vss deskew_load
Xl4c n51 t4 t4b vdd vss deskew_load
Xl4d n52 t4 t4b vdd vss deskew_load
Xl3a n53 t3 t3b vdd vss deskew_load
Xl3b n54 t3 t3b vdd vss deskew_load
Xl3c n55 t3 t3b vdd vss deskew_load
Xl3d n56 t3 t3b vdd vss deskew_load
Xl2a n57 t2 t2b vdd vss deskew_load
Xl2b n58 t2 t2b vdd vss deskew_load
Xl2c n59 t2 t2b vdd vss deskew_load
Xl2d n60 t2 t2b vdd vss deskew_load
Xl1a n61 t1 t1b vdd vss deskew_load
Xl1b n62 t1 t1b vdd vss deskew_load
Xl1c n63 t1 t1b vdd vss deskew_load
Xl1d n64 t1 t1b vdd vss deskew_load

* wire load
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_n8 n8 vss {cwire}
Cw_n9 n9 vss {cwire}
Cw_n10 n10 vss {cwire}
Cw_n11 n11 vss {cwire}
Cw_n12 n12 vss {cwire}
Cw_n13 n13 vss {cwire}
Cw_n14 n14 vss {cwire}
Cw_n15 n15 vss {cwire}
Cw_n16 n16 vss {cwire}
Cw_n17 n17 vss {cwire}
Cw_n18 n18 vss {cwire}
Cw_n19 n19 vss {cwire}
Cw_n20 n20 vss {cwire}
Cw_n21 n21 vss {cwire}
Cw_n22 n22 vss {cwire}
Cw_n23 n23 vss {cwire}
Cw_n24 n24 vss {cwire}
Cw_n25 n25 vss {cwire}
Cw_n26 n26 vss {cwire}
Cw_n27 n27 vss {cwire}
Cw_n28 n28 vss {cwire}
Cw_n29 n29 vss {cwire}
Cw_n30 n30 vss {cwire}
Cw_n31 n31 vss {cwire}
Cw_n32 n32 vss {cwire}
Cw_n33 n33 vss {cwire}
Cw_n34 n34 vss {cwire}
Cw_n35 n35 vss {cwire}
Cw_n36 n36 vss {cwire}
Cw_n37 n37 vss {cwire}
Cw_n38 n38 vss {cwire}
Cw_n39 n39 vss {cwire}
Cw_n40 n40 vss {cwire}
Cw_n41 n41 vss {cwire}
Cw_n42 n42 vss {cwire}
Cw_n43 n43 vss {cwire}
Cw_n44 n44 vss {cwire}
Cw_n45 n45 vss {cwire}
Cw_n46 n46 vss {cwire}
Cw_n47 n47 vss {cwire}
Cw_n48 n48 vss {cwire}
Cw_n49 n49 vss {cwire}
Cw_n50 n50 vss {cwire}
Cw_n51 n51 vss {cwire}
Cw_n52 n52 vss {cwire}
Cw_n53 n53 vss {cwire}
Cw_n54 n54 vss {cwire}
Cw_n55 n55 vss {cwire}
Cw_n56 n56 vss {cwire}
Cw_n57 n57 vss {cwire}
Cw_n58 n58 vss {cwire}
Cw_n59 n59 vss {cwire}
Cw_n60 n60 vss {cwire}
Cw_n61 n61 vss {cwire}
Cw_n62 n62 vss {cwire}
Cw_n63 n63 vss {cwire}
Cw_n64 n64 vss {cwire}
Cw_x x vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_t2b t2b vss {cwire}
Cw_t3b t3b vss {cwire}
Cw_t4b t4b vss {cwire}
Cw_t5b t5b vss {cwire}
Cw_t6b t6b vss {cwire}
Cw_t7b t7b vss {cwire}
Cw_t8b t8b vss {cwire}
Cw_t9b t9b vss {cwire}
Cw_t10b t10b vss {cwire}
Cw_t11b t11b vss {cwire}
Cw_t12b t12b vss {cwire}
Cw_t13b t13b vss {cwire}
Cw_t14b t14b vss {cwire}
Cw_t15b t15b vss {cwire}
Cw_code0b code0b vss {cwire}
Cw_code1b code1b vss {cwire}
Cw_code2b code2b vss {cwire}
.ends rx_deskew
