.subckt rx_lane in nb pb stby codee5 codee4 codee3 codee2 codee1 codee0 codeo5 codeo4 codeo3 codeo2 codeo1 codeo0
+ clock deskew_t1 deskew_t1b deskew_t2 deskew_t2b deskew_t3 deskew_t3b deskew_t4 deskew_t4b deskew_t5 deskew_t5b
+ deskew_t6 deskew_t6b deskew_t7 deskew_t7b deskew_t8 deskew_t8b deskew_t9 deskew_t9b deskew_t10 deskew_t10b deskew_t11
+ deskew_t11b deskew_t12 deskew_t12b deskew_t13 deskew_t13b deskew_t14 deskew_t14b deskew_t15 deskew_t15b deskew_code2
+ deskew_code2b deskew_code1 deskew_code1b deskew_code0 deskew_code0b rb
+ even0 even1 even2 even3 even4 even5 even6 even7 odd0 odd1 odd2 odd3 odd4 odd5 odd6 odd7 ck1 ck1b
+ vdd_front vdd_slicers vdd_demux vdd_clocking vss

* front end
Xfront in nb pb stby codee5 codee4 codee3 codee2 codee1 codee0 codeo5 codeo4 codeo3 codeo2 codeo1 codeo0
+ evenp evenn oddp oddn vdd_front vss rx_frontend

* slicers
Xslicer_even evenp evenn ck qeven qevenb vdd_slicers vss rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd_slicers vss rx_slicer

* lane clocking, one buffer load on the spine
Xclock_buffer clock buffered vdd_clocking vss clk_buf
Xdeskew buffered delayed
+ deskew_t1 deskew_t1b deskew_t2 deskew_t2b deskew_t3 deskew_t3b deskew_t4 deskew_t4b deskew_t5 deskew_t5b deskew_t6
+ deskew_t6b deskew_t7 deskew_t7b deskew_t8 deskew_t8b deskew_t9 deskew_t9b deskew_t10 deskew_t10b deskew_t11
+ deskew_t11b deskew_t12 deskew_t12b deskew_t13 deskew_t13b deskew_t14 deskew_t14b deskew_t15 deskew_t15b deskew_code2
+ deskew_code2b deskew_code1 deskew_code1b deskew_code0 deskew_code0b vdd_clocking vss rx_deskew
Xsplit delayed ck ckb vdd_clocking vss clk_split
Xdiv4 ck ckb rb ck4 ck4b vdd_clocking vss clk_div2
Xdiv2 ck4 ck4b rb ck2 ck2b vdd_clocking vss clk_div2
Xdiv1 ck2 ck2b rb ck1 ck1b vdd_clocking vss clk_div2

* The even decision is retimed on ckb, because it moves 13 to 20 ps after ck rises, just when ck4 toggles
* and the first rank samples.
Xretime_even qeven ck ckb retimed vdd_demux vss rx_retime

* demux
Xdemux_even retimed ck4 ck4b ck2 ck2b ck1 ck1b even0 even1 even2 even3 even4 even5 even6 even7 vdd_demux vss rx_demux8
Xdemux_odd qodd ck4 ck4b ck2 ck2b ck1 ck1b odd0 odd1 odd2 odd3 odd4 odd5 odd6 odd7 vdd_demux vss rx_demux8

Cw_evenp evenp vss {cwire}
Cw_evenn evenn vss {cwire}
Cw_oddp oddp vss {cwire}
Cw_oddn oddn vss {cwire}
Cw_qeven qeven vss {cwire}
Cw_qevenb qevenb vss {cwire}
Cw_qodd qodd vss {cwire}
Cw_qoddb qoddb vss {cwire}
Cw_retimed retimed vss {cwire}
Cw_buffered buffered vss {cwire}
Cw_delayed delayed vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ck4 ck4 vss {cwire}
Cw_ck4b ck4b vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_ck2b ck2b vss {cwire}
.ends rx_lane
