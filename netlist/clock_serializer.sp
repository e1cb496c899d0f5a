.subckt clock_serializer run ck8 ck8b ck4 ck4b q vdd vss

* same clock buffers as the data serializer, so the clock edges match the data edges
Xbuf ck8 ck8i vdd vss clk_buf
Xbufb ck8b ck8bi vdd vss clk_buf

* 4 GHz rank, run in the even bits and zero in the odd bits
Xm20 run run ck4 ck4b r20 vdd vss tx_mux2
Xm21 vss vss ck4 ck4b r21 vdd vss tx_mux2

* 8 GHz rank, clock pins swapped as in the data serializer
Xm30 r20 r21 ck8bi ck8i q vdd vss tx_mux2

Cw_ck8i ck8i vss {cwire}
Cw_ck8bi ck8bi vss {cwire}
Cw_r20 r20 vss {cwire}
Cw_r21 r21 vss {cwire}
.ends clock_serializer
