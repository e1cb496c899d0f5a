transmitter: 8:1 serializer, clock serializer and driver at 16 Gb/s
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../netlist/tx_serializer.sp
.include ../netlist/clock_serializer.sp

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

.tran 2p 3.05n

.control
run
set tranplot = $curplot
let half = v(vdd_ser)[0] / 2

* first rise at the pad is d0 of the all-ones word
* A failed measure keeps the value before it, so a silent pad leaves tfirst at 0 and fails every bit.
let tfirst = 0
meas tran tfirst when v(pad)=0.35 rise=1
let ones_from = tfirst + 200e-12
let ones_to = tfirst + 300e-12
let zeros_from = tfirst + 700e-12
let zeros_to = tfirst + 800e-12

* levels in the middle of the all-ones and all-zeros words
meas tran vone avg v(pad) from=$&ones_from to=$&ones_to
meas tran vzero avg v(pad) from=$&zeros_from to=$&zeros_to
meas tran ione avg i(vterm) from=$&ones_from to=$&ones_to
meas tran izero avg i(vterm) from=$&zeros_from to=$&zeros_to
let swing_mv = (vone - vzero) * 1e3
let line_one_ma = ione * 1e3
let line_zero_ma = izero * 1e3
echo swing_mv = $&swing_mv
echo line_one_ma = $&line_one_ma
echo line_zero_ma = $&line_zero_ma

* 20 to 80 percent edges inside the 10101010 word
let mid = (vone + vzero) / 2
let low = vzero + 0.2 * (vone - vzero)
let high = vzero + 0.8 * (vone - vzero)
let word3 = tfirst + 1.09e-9
meas tran trise trig v(pad) val=$&low rise=1 td=$&word3 targ v(pad) val=$&high rise=1 td=$&word3
meas tran tfall trig v(pad) val=$&high fall=1 td=$&word3 targ v(pad) val=$&low fall=1 td=$&word3
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps

* d0 of the first word leaves on the seventh ck8 rising edge
meas tran tlatency trig v(ck8) val=$&half rise=7 targ v(pad) val=$&mid rise=1
meas tran tskew trig v(padck) val=$&mid rise=3 targ v(pad) val=$&mid rise=1
meas tran tclock trig v(padck) val=$&mid rise=3 targ v(padck) val=$&mid rise=11
let latency_ps = tlatency * 1e12
let clock_skew_ps = tskew * 1e12
let clock_period_ps = tclock * 1e12 / 8
echo latency_ps = $&latency_ps
echo clock_skew_ps = $&clock_skew_ps
echo clock_period_ps = $&clock_period_ps

* one pattern period of 2 ns
meas tran idrv avg i(vdrv) from=1n to=3n
meas tran iser avg i(vser) from=1n to=3n
meas tran iclk avg i(vclk) from=1n to=3n
let driver_power_uw = -idrv * v(vdd_drv)[0] * 1e6
let serializer_power_uw = -iser * v(vdd_ser)[0] * 1e6
let clock_power_uw = -iclk * v(vdd_clk)[0] * 1e6
echo driver_power_uw = $&driver_power_uw
echo serializer_power_uw = $&serializer_power_uw
echo clock_power_uw = $&clock_power_uw

* the four words at the pad, sampled at every bit centre
compose sent values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 0 1 1 1 0 1
let centres = tfirst + 62.5e-12 * vector(32) + 31.25e-12
let threshold = mid
linearize v(pad)
let index = floor({$tranplot}.centres / (time[1] - time[0]) + 0.5)
let expected = {$tranplot}.sent
let limit = {$tranplot}.threshold
let start = {$tranplot}.tfirst
let errors = 0
let b = 0
if start le 0
  let errors = 32
  let b = 32
end
while b < 32
  let k = index[b]
  let bit = v(pad)[k] gt limit
  if bit ne expected[b]
    let errors = errors + 1
  end
  let b = b + 1
end
echo pad_bit_errors = $&errors
.endc
.end
