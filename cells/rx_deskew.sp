.subckt rx_deskew in out code6 code5 code4 code3 code2 code1 code0 vdd vss

* thermometer decode of code6..code3
Nmb3ip b3b code6 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmb3in b3b code6 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt8ip t8 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt8in t8 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg1p1 g1x1 code5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg1p2 g1x2 code4 g1x1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg1p3 g1b code3 g1x2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg1n1 g1b code5 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg1n2 g1b code4 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg1n3 g1b code3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg2p1 g2x1 code5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg2p2 g2b code4 g2x1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg2n1 g2b code5 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg2n2 g2b code4 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg3n1 g3b code5 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg3n2 g3b code4 g3x1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg3n3 g3x1 code3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg3p1 g3x2 code5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg3p2 g3b code4 g3x2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg3p3 g3b code3 g3x2 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg4p g4b code5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg4n g4b code5 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg5p1 g5b code5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg5p2 g5x1 code4 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg5p3 g5b code3 g5x1 vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg5n1 g5b code5 g5x2 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg5n2 g5x2 code4 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg5n3 g5x2 code3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg6p1 g6b code5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg6p2 g6b code4 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg6n1 g6b code5 g6x1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg6n2 g6x1 code4 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg7p1 g7b code5 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg7p2 g7b code4 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg7p3 g7b code3 vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg7n1 g7b code5 g7x1 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg7n2 g7x1 code4 g7x2 vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmg7n3 g7x2 code3 vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt1p1 t1 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt1p2 t1 g1b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt1n1 t1 b3b t1x vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt1n2 t1x g1b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt9p1 t9x b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt9p2 t9 g1b t9x vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt9n1 t9 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt9n2 t9 g1b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt2p1 t2 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt2p2 t2 g2b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt2n1 t2 b3b t2x vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt2n2 t2x g2b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt10p1 t10x b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt10p2 t10 g2b t10x vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt10n1 t10 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt10n2 t10 g2b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt3p1 t3 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt3p2 t3 g3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt3n1 t3 b3b t3x vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt3n2 t3x g3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt11p1 t11x b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt11p2 t11 g3b t11x vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt11n1 t11 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt11n2 t11 g3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt4p1 t4 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt4p2 t4 g4b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt4n1 t4 b3b t4x vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt4n2 t4x g4b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt12p1 t12x b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt12p2 t12 g4b t12x vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt12n1 t12 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt12n2 t12 g4b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt5p1 t5 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt5p2 t5 g5b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt5n1 t5 b3b t5x vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt5n2 t5x g5b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt13p1 t13x b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt13p2 t13 g5b t13x vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt13n1 t13 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt13n2 t13 g5b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt6p1 t6 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt6p2 t6 g6b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt6n1 t6 b3b t6x vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt6n2 t6x g6b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt14p1 t14x b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt14p2 t14 g6b t14x vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt14n1 t14 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt14n2 t14 g6b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt7p1 t7 b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt7p2 t7 g7b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt7n1 t7 b3b t7x vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt7n2 t7x g7b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt15p1 t15x b3b vdd vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt15p2 t15 g7b t15x vdd pmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt15n1 t15 b3b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size
Nmt15n2 t15 g7b vss vss nmos_lvt l=20n nfin=1 $ static decode, minimum size

* delay line
Nmd1p n1 in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd1n n1 in vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd2p n2 n1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd2n n2 n1 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd3p n3 n2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd3n n3 n2 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd4p n4 n3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd4n n4 n3 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd5p n5 n4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd5n n5 n4 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd6p n6 n5 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd6n n6 n5 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd7p n7 n6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd7n n7 n6 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd8p n8 n7 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd8n n8 n7 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd9p n9 n8 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd9n n9 n8 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd10p n10 n9 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd10n n10 n9 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd11p n11 n10 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd11n n11 n10 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd12p n12 n11 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd12n n12 n11 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd13p n13 n12 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd13n n13 n12 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd14p n14 n13 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd14n n14 n13 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd15p n15 n14 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd15n n15 n14 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd16p n16 n15 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd16n n16 n15 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd17p n17 n16 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd17n n17 n16 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd18p n18 n17 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd18n n18 n17 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd19p n19 n18 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd19n n19 n18 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd20p n20 n19 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd20n n20 n19 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd21p n21 n20 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd21n n21 n20 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd22p n22 n21 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd22n n22 n21 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd23p n23 n22 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd23n n23 n22 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd24p n24 n23 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd24n n24 n23 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd25p n25 n24 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd25n n25 n24 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd26p n26 n25 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd26n n26 n25 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd27p n27 n26 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd27n n27 n26 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd28p n28 n27 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd28n n28 n27 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd29p n29 n28 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd29n n29 n28 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd30p n30 n29 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd30n n30 n29 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd31p n31 n30 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd31n n31 n30 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd32p n32 n31 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd32n n32 n31 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd33p n33 n32 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd33n n33 n32 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd34p n34 n33 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd34n n34 n33 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd35p n35 n34 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd35n n35 n34 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd36p n36 n35 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd36n n36 n35 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd37p n37 n36 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd37n n37 n36 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd38p n38 n37 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd38n n38 n37 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd39p n39 n38 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd39n n39 n38 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd40p n40 n39 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd40n n40 n39 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd41p n41 n40 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd41n n41 n40 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd42p n42 n41 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd42n n42 n41 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd43p n43 n42 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd43n n43 n42 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd44p n44 n43 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd44n n44 n43 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd45p n45 n44 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd45n n45 n44 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd46p n46 n45 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd46n n46 n45 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd47p n47 n46 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd47n n47 n46 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd48p n48 n47 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd48n n48 n47 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd49p n49 n48 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd49n n49 n48 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd50p n50 n49 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd50n n50 n49 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd51p n51 n50 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd51n n51 n50 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd52p n52 n51 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd52n n52 n51 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd53p n53 n52 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd53n n53 n52 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd54p n54 n53 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd54n n54 n53 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd55p n55 n54 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd55n n55 n54 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd56p n56 n55 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd56n n56 n55 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd57p n57 n56 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd57n n57 n56 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd58p n58 n57 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd58n n58 n57 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd59p n59 n58 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd59n n59 n58 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd60p n60 n59 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd60n n60 n59 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd61p n61 n60 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd61n n61 n60 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd62p n62 n61 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd62n n62 n61 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd63p n63 n62 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd63n n63 n62 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmd64p n64 n63 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins keep the switch drain load small against the two-step load
Nmd64n n64 n63 vss vss nmos_lvt l=20n nfin=2 $ matches the pmos, node pairs cancel rise and fall skew
Nmo1p x65 n64 vdd vdd pmos_lvt l=20n nfin=2 $ isolates the last loaded node from the output load
Nmo1n x65 n64 vss vss nmos_lvt l=20n nfin=2 $ isolates the last loaded node from the output load
Nmo2p out x65 vdd vdd pmos_lvt l=20n nfin=4 $ drives clk_split input and wire
Nmo2n out x65 vss vss nmos_lvt l=20n nfin=4 $ drives clk_split input and wire

* switched loads, each thermometer step spread over four nodes so rise and fall grow alike and no node slews too slowly
Nms1a s1a t1 n1 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl1a s1a vss {0.25f*cscale}
Nmh1a s1a t1 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms1b s1b t1 n2 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl1b s1b vss {0.25f*cscale}
Nmh1b s1b t1 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms1c s1c t1 n3 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl1c s1c vss {0.25f*cscale}
Nmh1c s1c t1 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms1d s1d t1 n4 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl1d s1d vss {0.25f*cscale}
Nmh1d s1d t1 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms2a s2a t2 n5 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl2a s2a vss {0.25f*cscale}
Nmh2a s2a t2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms2b s2b t2 n6 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl2b s2b vss {0.25f*cscale}
Nmh2b s2b t2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms2c s2c t2 n7 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl2c s2c vss {0.25f*cscale}
Nmh2c s2c t2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms2d s2d t2 n8 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl2d s2d vss {0.25f*cscale}
Nmh2d s2d t2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms3a s3a t3 n9 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl3a s3a vss {0.25f*cscale}
Nmh3a s3a t3 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms3b s3b t3 n10 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl3b s3b vss {0.25f*cscale}
Nmh3b s3b t3 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms3c s3c t3 n11 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl3c s3c vss {0.25f*cscale}
Nmh3c s3c t3 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms3d s3d t3 n12 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl3d s3d vss {0.25f*cscale}
Nmh3d s3d t3 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms4a s4a t4 n13 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl4a s4a vss {0.25f*cscale}
Nmh4a s4a t4 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms4b s4b t4 n14 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl4b s4b vss {0.25f*cscale}
Nmh4b s4b t4 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms4c s4c t4 n15 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl4c s4c vss {0.25f*cscale}
Nmh4c s4c t4 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms4d s4d t4 n16 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl4d s4d vss {0.25f*cscale}
Nmh4d s4d t4 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms5a s5a t5 n17 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl5a s5a vss {0.25f*cscale}
Nmh5a s5a t5 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms5b s5b t5 n18 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl5b s5b vss {0.25f*cscale}
Nmh5b s5b t5 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms5c s5c t5 n19 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl5c s5c vss {0.25f*cscale}
Nmh5c s5c t5 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms5d s5d t5 n20 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl5d s5d vss {0.25f*cscale}
Nmh5d s5d t5 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms6a s6a t6 n21 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl6a s6a vss {0.25f*cscale}
Nmh6a s6a t6 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms6b s6b t6 n22 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl6b s6b vss {0.25f*cscale}
Nmh6b s6b t6 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms6c s6c t6 n23 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl6c s6c vss {0.25f*cscale}
Nmh6c s6c t6 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms6d s6d t6 n24 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl6d s6d vss {0.25f*cscale}
Nmh6d s6d t6 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms7a s7a t7 n25 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl7a s7a vss {0.25f*cscale}
Nmh7a s7a t7 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms7b s7b t7 n26 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl7b s7b vss {0.25f*cscale}
Nmh7b s7b t7 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms7c s7c t7 n27 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl7c s7c vss {0.25f*cscale}
Nmh7c s7c t7 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms7d s7d t7 n28 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl7d s7d vss {0.25f*cscale}
Nmh7d s7d t7 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms8a s8a t8 n29 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl8a s8a vss {0.25f*cscale}
Nmh8a s8a t8 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms8b s8b t8 n30 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl8b s8b vss {0.25f*cscale}
Nmh8b s8b t8 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms8c s8c t8 n31 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl8c s8c vss {0.25f*cscale}
Nmh8c s8c t8 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms8d s8d t8 n32 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl8d s8d vss {0.25f*cscale}
Nmh8d s8d t8 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms9a s9a t9 n33 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl9a s9a vss {0.25f*cscale}
Nmh9a s9a t9 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms9b s9b t9 n34 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl9b s9b vss {0.25f*cscale}
Nmh9b s9b t9 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms9c s9c t9 n35 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl9c s9c vss {0.25f*cscale}
Nmh9c s9c t9 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms9d s9d t9 n36 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl9d s9d vss {0.25f*cscale}
Nmh9d s9d t9 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms10a s10a t10 n37 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl10a s10a vss {0.25f*cscale}
Nmh10a s10a t10 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms10b s10b t10 n38 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl10b s10b vss {0.25f*cscale}
Nmh10b s10b t10 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms10c s10c t10 n39 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl10c s10c vss {0.25f*cscale}
Nmh10c s10c t10 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms10d s10d t10 n40 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl10d s10d vss {0.25f*cscale}
Nmh10d s10d t10 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms11a s11a t11 n41 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl11a s11a vss {0.25f*cscale}
Nmh11a s11a t11 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms11b s11b t11 n42 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl11b s11b vss {0.25f*cscale}
Nmh11b s11b t11 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms11c s11c t11 n43 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl11c s11c vss {0.25f*cscale}
Nmh11c s11c t11 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms11d s11d t11 n44 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl11d s11d vss {0.25f*cscale}
Nmh11d s11d t11 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms12a s12a t12 n45 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl12a s12a vss {0.25f*cscale}
Nmh12a s12a t12 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms12b s12b t12 n46 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl12b s12b vss {0.25f*cscale}
Nmh12b s12b t12 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms12c s12c t12 n47 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl12c s12c vss {0.25f*cscale}
Nmh12c s12c t12 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms12d s12d t12 n48 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl12d s12d vss {0.25f*cscale}
Nmh12d s12d t12 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms13a s13a t13 n49 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl13a s13a vss {0.25f*cscale}
Nmh13a s13a t13 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms13b s13b t13 n50 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl13b s13b vss {0.25f*cscale}
Nmh13b s13b t13 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms13c s13c t13 n51 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl13c s13c vss {0.25f*cscale}
Nmh13c s13c t13 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms13d s13d t13 n52 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl13d s13d vss {0.25f*cscale}
Nmh13d s13d t13 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms14a s14a t14 n53 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl14a s14a vss {0.25f*cscale}
Nmh14a s14a t14 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms14b s14b t14 n54 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl14b s14b vss {0.25f*cscale}
Nmh14b s14b t14 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms14c s14c t14 n55 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl14c s14c vss {0.25f*cscale}
Nmh14c s14c t14 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms14d s14d t14 n56 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl14d s14d vss {0.25f*cscale}
Nmh14d s14d t14 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms15a s15a t15 n57 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl15a s15a vss {0.25f*cscale}
Nmh15a s15a t15 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms15b s15b t15 n58 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl15b s15b vss {0.25f*cscale}
Nmh15b s15b t15 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms15c s15c t15 n59 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl15c s15c vss {0.25f*cscale}
Nmh15c s15c t15 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nms15d s15d t15 n60 vss nmos_slvt l=20n nfin=4 $ two unit cells, cap trimmed so one thermometer step equals eight binary steps
Cl15d s15d vss {0.25f*cscale}
Nmh15d s15d t15 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nmb0a u0a code0 n61 vss nmos_slvt l=20n nfin=2 $ unit cell, one step
Cb0a u0a vss {0.065f*cscale}
Nmhb0a u0a code0 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nmb1a u1a code1 n61 vss nmos_slvt l=20n nfin=2 $ unit cell, one step
Cb1a u1a vss {0.065f*cscale}
Nmhb1a u1a code1 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nmb1b u1b code1 n62 vss nmos_slvt l=20n nfin=2 $ unit cell, one step
Cb1b u1b vss {0.065f*cscale}
Nmhb1b u1b code1 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nmb2a u2a code2 n61 vss nmos_slvt l=20n nfin=2 $ unit cell, one step
Cb2a u2a vss {0.065f*cscale}
Nmhb2a u2a code2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nmb2b u2b code2 n62 vss nmos_slvt l=20n nfin=2 $ unit cell, one step
Cb2b u2b vss {0.065f*cscale}
Nmhb2b u2b code2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nmb2c u2c code2 n63 vss nmos_slvt l=20n nfin=2 $ unit cell, one step
Cb2c u2c vss {0.065f*cscale}
Nmhb2c u2c code2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats
Nmb2d u2d code2 n64 vss nmos_slvt l=20n nfin=2 $ unit cell, one step
Cb2d u2d vss {0.065f*cscale}
Nmhb2d u2d code2 vdd vdd pmos_lvt l=20n nfin=1 $ holds the load at vdd while its switch is off, so no node floats

* wire load
Cw_b3b b3b vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_g1x1 g1x1 vss {cwire}
Cw_g1x2 g1x2 vss {cwire}
Cw_g1b g1b vss {cwire}
Cw_g2x1 g2x1 vss {cwire}
Cw_g2b g2b vss {cwire}
Cw_g3x1 g3x1 vss {cwire}
Cw_g3x2 g3x2 vss {cwire}
Cw_g3b g3b vss {cwire}
Cw_g4b g4b vss {cwire}
Cw_g5x1 g5x1 vss {cwire}
Cw_g5x2 g5x2 vss {cwire}
Cw_g5b g5b vss {cwire}
Cw_g6x1 g6x1 vss {cwire}
Cw_g6b g6b vss {cwire}
Cw_g7x1 g7x1 vss {cwire}
Cw_g7x2 g7x2 vss {cwire}
Cw_g7b g7b vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t1x t1x vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t9x t9x vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t2x t2x vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t10x t10x vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t3x t3x vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t11x t11x vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t4x t4x vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t12x t12x vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t5x t5x vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t13x t13x vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t6x t6x vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t14x t14x vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t7x t7x vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t15x t15x vss {cwire}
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
Cw_x65 x65 vss {cwire}
Cw_s1a s1a vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s1c s1c vss {cwire}
Cw_s1d s1d vss {cwire}
Cw_s2a s2a vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_s2c s2c vss {cwire}
Cw_s2d s2d vss {cwire}
Cw_s3a s3a vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_s3c s3c vss {cwire}
Cw_s3d s3d vss {cwire}
Cw_s4a s4a vss {cwire}
Cw_s4b s4b vss {cwire}
Cw_s4c s4c vss {cwire}
Cw_s4d s4d vss {cwire}
Cw_s5a s5a vss {cwire}
Cw_s5b s5b vss {cwire}
Cw_s5c s5c vss {cwire}
Cw_s5d s5d vss {cwire}
Cw_s6a s6a vss {cwire}
Cw_s6b s6b vss {cwire}
Cw_s6c s6c vss {cwire}
Cw_s6d s6d vss {cwire}
Cw_s7a s7a vss {cwire}
Cw_s7b s7b vss {cwire}
Cw_s7c s7c vss {cwire}
Cw_s7d s7d vss {cwire}
Cw_s8a s8a vss {cwire}
Cw_s8b s8b vss {cwire}
Cw_s8c s8c vss {cwire}
Cw_s8d s8d vss {cwire}
Cw_s9a s9a vss {cwire}
Cw_s9b s9b vss {cwire}
Cw_s9c s9c vss {cwire}
Cw_s9d s9d vss {cwire}
Cw_s10a s10a vss {cwire}
Cw_s10b s10b vss {cwire}
Cw_s10c s10c vss {cwire}
Cw_s10d s10d vss {cwire}
Cw_s11a s11a vss {cwire}
Cw_s11b s11b vss {cwire}
Cw_s11c s11c vss {cwire}
Cw_s11d s11d vss {cwire}
Cw_s12a s12a vss {cwire}
Cw_s12b s12b vss {cwire}
Cw_s12c s12c vss {cwire}
Cw_s12d s12d vss {cwire}
Cw_s13a s13a vss {cwire}
Cw_s13b s13b vss {cwire}
Cw_s13c s13c vss {cwire}
Cw_s13d s13d vss {cwire}
Cw_s14a s14a vss {cwire}
Cw_s14b s14b vss {cwire}
Cw_s14c s14c vss {cwire}
Cw_s14d s14d vss {cwire}
Cw_s15a s15a vss {cwire}
Cw_s15b s15b vss {cwire}
Cw_s15c s15c vss {cwire}
Cw_s15d s15d vss {cwire}
Cw_u0a u0a vss {cwire}
Cw_u1a u1a vss {cwire}
Cw_u1b u1b vss {cwire}
Cw_u2a u2a vss {cwire}
Cw_u2b u2b vss {cwire}
Cw_u2c u2c vss {cwire}
Cw_u2d u2d vss {cwire}
.ends
