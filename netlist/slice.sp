.subckt slice d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b run rb_tx mid_data oe_data mid_clock oe_clock
+ data_pad clock_pad data_in clock_in stby hold rb_rx
+ codee5 codee4 codee3 codee2 codee1 codee0 codeo5 codeo4 codeo3 codeo2 codeo1 codeo0
+ codec5 codec4 codec3 codec2 codec1 codec0
+ deskew_t1 deskew_t1b deskew_t2 deskew_t2b deskew_t3 deskew_t3b deskew_t4 deskew_t4b deskew_t5 deskew_t5b deskew_t6
+ deskew_t6b deskew_t7 deskew_t7b deskew_t8 deskew_t8b deskew_t9 deskew_t9b deskew_t10 deskew_t10b deskew_t11
+ deskew_t11b deskew_t12 deskew_t12b deskew_t13 deskew_t13b deskew_t14 deskew_t14b deskew_t15 deskew_t15b deskew_code2
+ deskew_code2b deskew_code1 deskew_code1b deskew_code0 deskew_code0b
+ even0 even1 even2 even3 even4 even5 even6 even7 odd0 odd1 odd2 odd3 odd4 odd5 odd6 odd7 ck1 ck1b
+ vdd_driver vdd_serializer vdd_front vdd_slicers vdd_demux vdd_clocking vdd_bias vdd_clock_driver
+ vdd_clock_receiver vss

* data transmitter
Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rb_tx ck4 ck4b ck2 ck2b serial vdd_serializer vss tx_serializer
Xdriver serial mid_data oe_data data_pad vdd_driver vss tx_driver

* clock transmitter
Xclock_serializer run ck8 ck8b ck4 ck4b clock_serial vdd_clock_driver vss clock_serializer
Xclock_driver clock_serial mid_clock oe_clock clock_pad vdd_clock_driver vss tx_driver

Xbias nb pb stby vdd_bias vss bias_gen

Xclock clock_in codec5 codec4 codec3 codec2 codec1 codec0 nb pb stby hold spine vdd_clock_receiver vss clock_lane

Xlane data_in nb pb stby codee5 codee4 codee3 codee2 codee1 codee0 codeo5 codeo4 codeo3 codeo2 codeo1 codeo0
+ spine deskew_t1 deskew_t1b deskew_t2 deskew_t2b deskew_t3 deskew_t3b deskew_t4 deskew_t4b deskew_t5 deskew_t5b
+ deskew_t6 deskew_t6b deskew_t7 deskew_t7b deskew_t8 deskew_t8b deskew_t9 deskew_t9b deskew_t10 deskew_t10b deskew_t11
+ deskew_t11b deskew_t12 deskew_t12b deskew_t13 deskew_t13b deskew_t14 deskew_t14b deskew_t15 deskew_t15b deskew_code2
+ deskew_code2b deskew_code1 deskew_code1b deskew_code0 deskew_code0b rb_rx
+ even0 even1 even2 even3 even4 even5 even6 even7 odd0 odd1 odd2 odd3 odd4 odd5 odd6 odd7 ck1 ck1b
+ vdd_front vdd_slicers vdd_demux vdd_clocking vss rx_lane

Cw_ck4 ck4 vss {cwire}
Cw_ck4b ck4b vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_ck2b ck2b vss {cwire}
Cw_serial serial vss {cwire}
Cw_clock_serial clock_serial vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_spine spine vss {cwire}
.ends slice
