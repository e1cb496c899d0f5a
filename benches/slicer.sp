rx_slicer resolve time and decision at 8 GHz
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param vcm=0.5 vdiff=0.02

vdd vdd 0 {vdd}
vsl vsl 0 {vdd}

* 8 GHz clock through a source resistance and the lane splitter
vclk src 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
rclk src cin {100*rscale}
xsplit cin ck ckb vdd 0 clk_split

* inputs change in the precharge half, pattern - + - + + - - +
.param s1=-1 s2=1 s3=-1 s4=1 s5=1 s6=-1 s7=-1 s8=1
vip sp 0 pwl(0 {vcm+s1*vdiff/2} 80p {vcm+s1*vdiff/2} 90p {vcm+s2*vdiff/2} 205p {vcm+s2*vdiff/2} 215p {vcm+s3*vdiff/2}
+ 330p {vcm+s3*vdiff/2} 340p {vcm+s4*vdiff/2} 455p {vcm+s4*vdiff/2} 465p {vcm+s5*vdiff/2} 580p {vcm+s5*vdiff/2}
+ 590p {vcm+s6*vdiff/2} 705p {vcm+s6*vdiff/2} 715p {vcm+s7*vdiff/2} 830p {vcm+s7*vdiff/2} 840p {vcm+s8*vdiff/2})
vin sn 0 pwl(0 {vcm-s1*vdiff/2} 80p {vcm-s1*vdiff/2} 90p {vcm-s2*vdiff/2} 205p {vcm-s2*vdiff/2} 215p {vcm-s3*vdiff/2}
+ 330p {vcm-s3*vdiff/2} 340p {vcm-s4*vdiff/2} 455p {vcm-s4*vdiff/2} 465p {vcm-s5*vdiff/2} 580p {vcm-s5*vdiff/2}
+ 590p {vcm-s6*vdiff/2} 705p {vcm-s6*vdiff/2} 715p {vcm-s7*vdiff/2} 830p {vcm-s7*vdiff/2} 840p {vcm-s8*vdiff/2})
rip sp inp {500*rscale}
rin sn inn {500*rscale}
cip inp 0 {1f*cscale}
cin inn 0 {1f*cscale}

* slicer under test on ck, matched slicer on ckb as the splitter load
xdut inp inn ck q qb vsl 0 rx_slicer
xodd inp inn ckb qo qob vdd 0 rx_slicer

* demux input as the output load
cq q 0 {0.6f*cscale}
cqb qb 0 {0.6f*cscale}
cqo qo 0 {0.6f*cscale}
cqob qob 0 {0.6f*cscale}

.tran 0.5p 1.02n

* edges 2, 3, 4 toggle q
.meas tran tck2 when v(ck)='vdd/2' rise=2
.meas tran tck3 when v(ck)='vdd/2' rise=3
.meas tran tck4 when v(ck)='vdd/2' rise=4
.meas tran tq2 when v(q)='vdd/2' rise=1 from=150p
.meas tran tq3 when v(q)='vdd/2' fall=1 from=200p
.meas tran tq4 when v(q)='vdd/2' rise=1 from=350p
.meas tran resolve_rise_ps param='(tq2-tck2)*1e12'
.meas tran resolve_fall_ps param='(tq3-tck3)*1e12'
.meas tran resolve_rise2_ps param='(tq4-tck4)*1e12'

* q late in each cycle, high for +20 mV
.meas tran q2 find v(q) at=255p
.meas tran q3 find v(q) at=380p
.meas tran q4 find v(q) at=505p
.meas tran q5 find v(q) at=630p
.meas tran q6 find v(q) at=755p
.meas tran q7 find v(q) at=880p
.meas tran q8 find v(q) at=1005p
.meas tran decision_errors param='(q2<vdd/2)+(q3>vdd/2)+(q4<vdd/2)+(q5<vdd/2)+(q6>vdd/2)+(q7>vdd/2)+(q8<vdd/2)'
.meas tran islicer avg i(vsl) from=125p to=1.0n
.meas tran power_uw param='-islicer*vdd*1e6'
.end
