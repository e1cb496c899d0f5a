rx_deskew delay against code at 8 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param code=0
.temp 25
.include cells/clk_buf.sp
.include cells/rx_deskew.sp
.include cells/clk_split.sp

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vsp vsp 0 {vdd}

* 8 GHz clock through a source resistance and a spine buffer
vclk src 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
rclk src cin {100*rscale}
xbuf cin spine vdd 0 clk_buf

* code bits from the parameter
vc6 c6 0 {vdd*floor(code/64)}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

* delay line loaded by the splitter, the splitter by two slicer clocks and a divider
xdut spine out c6 c5 c4 c3 c2 c1 c0 vdl 0 rx_deskew
xsplit out ck ckb vsp 0 clk_split
cck ck 0 {4f*cscale}
cckb ckb 0 {3f*cscale}

* The switched caps float while off, so a large shunt is needed for the operating point.
.option rshunt=1e9
.tran 1p 1.3n

* The fourth edge is measured so the switched caps have reached their periodic charge.
.control
let codes = vector(9)
compose codes values 0 1 7 8 63 64 119 120 127
let delays = vector(9)
let lows = vector(9)
let powers = vector(9)
let i = 0
while i < 9
  let c = codes[i]
  alterparam code = $&c
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran tin when v(spine)=$&half rise=4
  meas tran tout when v(out)=$&half rise=4
  let delays[i] = (tout - tin) * 1e12
  meas tran vlow min v(out) from=0.9n to=1.3n
  let lows[i] = vlow
  meas tran idl avg i(vdl) from=0.55n to=1.05n
  meas tran isp avg i(vsp) from=0.55n to=1.05n
  let powers[i] = -idl * v(vdd)[0] * 1e6
  let split_power = -isp * v(vdd)[0] * 1e6
  let i = i + 1
end
let d = delays[0]
echo delay_code0_ps = $&d
let d = delays[1]
echo delay_code1_ps = $&d
let d = delays[4]
echo delay_code63_ps = $&d
let d = delays[5]
echo delay_code64_ps = $&d
let d = delays[8]
echo delay_code127_ps = $&d
let range = delays[8] - delays[0]
echo range_ps = $&range
let s1 = delays[1] - delays[0]
let s2 = delays[3] - delays[2]
let s3 = delays[5] - delays[4]
let s4 = delays[7] - delays[6]
echo step_code1_ps = $&s1
echo step_code8_ps = $&s2
echo step_code64_ps = $&s3
echo step_code120_ps = $&s4
let maxstep = s1
if s2 gt maxstep
  let maxstep = s2
end
if s3 gt maxstep
  let maxstep = s3
end
if s4 gt maxstep
  let maxstep = s4
end
let minstep = s1
if s2 lt minstep
  let minstep = s2
end
if s3 lt minstep
  let minstep = s3
end
if s4 lt minstep
  let minstep = s4
end
echo max_step_sampled_ps = $&maxstep
echo min_step_sampled_ps = $&minstep
let worstlow = vecmax(lows)
echo worst_output_low_v = $&worstlow
let p = vecmax(powers)
echo deskew_power_max_uw = $&p
echo split_power_uw = $&split_power
.endc
.end
