.subckt clk_buf in out vdd vss
Ni1_p mid in vdd vdd pmos_lvt l=20n nfin=3   $ light input load on the bench or spine source
Ni1_n mid in vss vss nmos_lvt l=20n nfin=2   $ light input load on the bench or spine source
Ni2_p out mid vdd vdd pmos_lvt l=20n nfin=10 $ fanout about 4, drives about 15 fF of clock pins at 8 GHz
Ni2_n out mid vss vss nmos_lvt l=20n nfin=8  $ fanout about 4, drives about 15 fF of clock pins at 8 GHz
Cw_mid mid vss {cwire}
.ends clk_buf
