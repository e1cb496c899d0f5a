transmitter: 8:1 serializer, clock serializer and driver at 16 Gb/s
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.temp 25

.include cells/clk_buf.sp
.include cells/clk_div2.sp
.include cells/tx_mux2.sp
.include cells/tx_driver.sp
.include netlist/tx_serializer.sp
.include netlist/clock_serializer.sp

* supplies, one a group
vser vdd_ser 0 {vdd}
vdrv vdd_drv 0 {vdd}
vclk vdd_clk 0 {vdd}

* 8 GHz I and IB through 50 ohm
vck8 cks 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
vck8b ckbs 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
rck8 cks ck8 {50*rscale}
rck8b ckbs ck8b {50*rscale}

* reset released while ck8 is low, so ck4 rises on the ck8 edge at 350 ps
vrb rbs 0 pwl(0 0 310p 0 325p {vdd})
rrb rbs rb {200*rscale}

* words at 2 GHz: all ones, all zeros, 10101010, 10011101 (d0 first), changing about 50 ps after ck2 rising
vd0 ds0 0 pwl(0p {vdd} 450p {vdd} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {vdd} 1950p {vdd} 1970p {vdd} 2450p {vdd}) r=450p
vd1 ds1 0 pwl(0p {0} 450p {0} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {0} 1950p {0} 1970p {0} 2450p {0}) r=450p
vd2 ds2 0 pwl(0p {0} 450p {0} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {vdd} 1950p {vdd} 1970p {0} 2450p {0}) r=450p
vd3 ds3 0 pwl(0p {vdd} 450p {vdd} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {0} 1950p {0} 1970p {vdd} 2450p {vdd}) r=450p
vd4 ds4 0 pwl(0p {vdd} 450p {vdd} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {vdd} 1950p {vdd} 1970p {vdd} 2450p {vdd}) r=450p
vd5 ds5 0 pwl(0p {vdd} 450p {vdd} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {0} 1950p {0} 1970p {vdd} 2450p {vdd}) r=450p
vd6 ds6 0 pwl(0p {0} 450p {0} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {vdd} 1950p {vdd} 1970p {0} 2450p {0}) r=450p
vd7 ds7 0 pwl(0p {vdd} 450p {vdd} 470p {vdd} 950p {vdd} 970p {0} 1450p {0} 1470p {0} 1950p {0} 1970p {vdd} 2450p {vdd}) r=450p
rd0 ds0 d0 {200*rscale}
rd1 ds1 d1 {200*rscale}
rd2 ds2 d2 {200*rscale}
rd3 ds3 d3 {200*rscale}
rd4 ds4 d4 {200*rscale}
rd5 ds5 d5 {200*rscale}
rd6 ds6 d6 {200*rscale}
rd7 ds7 d7 {200*rscale}

* driver controls
vmid mids 0 0
voe oes 0 {vdd}
rmid mids mid {1k*rscale}
roe oes oe {1k*rscale}
vrun runs 0 {vdd}
rrun runs run {1k*rscale}

* data transmitter
xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rb ck4 ck4b ck2 ck2b q vdd_ser 0 tx_serializer
xdrv q mid oe pad vdd_drv 0 tx_driver

* clock transmitter, a second driver as its load
xcser run ck8 ck8b ck4 ck4b qck vdd_clk 0 clock_serializer
xcdrv qck mid oe padck vdd_clk 0 tx_driver

* pads, with the receiver termination as 45 ohm to 0.35 V
cpad pad 0 {150f*cscale}
rterm pad term {45*rscale}
vterm term 0 0.35
cpadck padck 0 {150f*cscale}
rtermck padck termck {45*rscale}
vtermck termck 0 0.35

.tran 0.25p 3.05n

* levels in the middle of the all-ones and all-zeros words
.meas tran vone avg v(pad) from=1.25n to=1.35n
.meas tran vzero avg v(pad) from=1.75n to=1.85n
.meas tran swing param='vone-vzero'
.meas tran ione avg i(vterm) from=1.25n to=1.35n
.meas tran izero avg i(vterm) from=1.75n to=1.85n

* edges inside the 10101010 word, 0.28 to 0.42 V is 20 to 80 percent of the typical swing
.meas tran trise trig v(pad) val=0.28 rise=1 td=2.0n targ v(pad) val=0.42 rise=1 td=2.0n
.meas tran tfall trig v(pad) val=0.42 fall=1 td=2.0n targ v(pad) val=0.28 fall=1 td=2.0n

* d0 of the first word leaves on the seventh ck8 rising edge
.meas tran latency trig v(ck8) val='vdd/2' rise=7 targ v(pad) val=0.35 rise=1
.meas tran ckskew trig v(padck) val=0.35 rise=3 targ v(pad) val=0.35 rise=1

* one pattern period of 2 ns
.meas tran idrv avg i(vdrv) from=1n to=3n
.meas tran iser avg i(vser) from=1n to=3n
.meas tran iclk avg i(vclk) from=1n to=3n
.meas tran pdrv param='-idrv*vdd'
.meas tran pser param='-iser*vdd'
.meas tran pclk param='-iclk*vdd'
.end
