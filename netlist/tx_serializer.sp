.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rb ck4 ck4b ck2 ck2b q vdd vss

* clocks
Xbuf ck8 ck8i vdd vss clk_buf
Xbufb ck8b ck8bi vdd vss clk_buf
Xdiv4 ck8i ck8bi rb ck4 ck4b vdd vss clk_div2
Xdiv2 ck4 ck4b rb ck2 ck2b vdd vss clk_div2

* 2 GHz rank, samples on ck2 falling
Xm10 d0 d4 ck2 ck2b r10 vdd vss tx_mux2
Xm11 d2 d6 ck2 ck2b r11 vdd vss tx_mux2
Xm12 d1 d5 ck2 ck2b r12 vdd vss tx_mux2
Xm13 d3 d7 ck2 ck2b r13 vdd vss tx_mux2

* 4 GHz rank, samples on ck4 falling
Xm20 r10 r11 ck4 ck4b r20 vdd vss tx_mux2
Xm21 r12 r13 ck4 ck4b r21 vdd vss tx_mux2

* 8 GHz rank
* Clock pins are swapped so this rank samples on ck8 rising, which is nearer the middle of
* the 8 Gb/s bits because they leave the 4 GHz rank a divider and a mux delay after that edge.
Xm30 r20 r21 ck8bi ck8i q vdd vss tx_mux2

Cw_ck8i ck8i vss {cwire}
Cw_ck8bi ck8bi vss {cwire}
Cw_r10 r10 vss {cwire}
Cw_r11 r11 vss {cwire}
Cw_r12 r12 vss {cwire}
Cw_r13 r13 vss {cwire}
Cw_r20 r20 vss {cwire}
Cw_r21 r21 vss {cwire}
.ends tx_serializer
