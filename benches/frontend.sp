rx_frontend operating point, levels, input resistance and replica centre
.include ../netlist/rx_frontend.sp

* tx_driver through the trace's 10.5 ohm dc resistance, the source that each replica's line copy follows
.param spread={rscale}

* supplies
vfe vdd 0 {vdd}
vbias vddb 0 {vdd}
vtx vddt 0 {vdd}
vstby stby 0 0
Xbias nb pb stby vddb 0 bias_gen
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}

* mid, one, zero, then 1010 at 16 Gb/s
vmid mid 0 pwl(0 {vdd} 1n {vdd} 1.025n 0)
voe oe 0 {vdd}
vd d 0 pwl(0 0 1n 0 1.025n {vdd} 3n {vdd} 3.025n 0 5n 0
+ 5.025n {vdd} 5.0625n {vdd} 5.0875n 0 5.125n 0 5.15n {vdd} 5.1875n {vdd} 5.2125n 0 5.25n 0 5.275n {vdd}
+ 5.3125n {vdd} 5.3375n 0 5.375n 0 5.4n {vdd} 5.4375n {vdd} 5.4625n 0 5.5n 0 5.525n {vdd})
Xdrv d mid oe pad vddt 0 tx_driver
rtrace pad padr 10.5
vac padr src dc 0 ac 1
vsense src in 0
cpad in 0 {150f*cscale}

* even code from one swept index, odd code at 32
vindex index 0 32
bce5 codee5 0 v={vdd}*(floor(v(index)/32+1e-3) - 2*floor(v(index)/64+1e-3))
bce4 codee4 0 v={vdd}*(floor(v(index)/16+1e-3) - 2*floor(v(index)/32+1e-3))
bce3 codee3 0 v={vdd}*(floor(v(index)/8+1e-3) - 2*floor(v(index)/16+1e-3))
bce2 codee2 0 v={vdd}*(floor(v(index)/4+1e-3) - 2*floor(v(index)/8+1e-3))
bce1 codee1 0 v={vdd}*(floor(v(index)/2+1e-3) - 2*floor(v(index)/4+1e-3))
bce0 codee0 0 v={vdd}*(floor(v(index)+1e-3) - 2*floor(v(index)/2+1e-3))
vco5 codeo5 0 {vdd}
vco4 codeo4 0 0
vco3 codeo3 0 0
vco2 codeo2 0 0
vco1 codeo1 0 0
vco0 codeo0 0 0

Xfe in nb pb stby codee5 codee4 codee3 codee2 codee1 codee0 codeo5 codeo4 codeo3 codeo2 codeo1 codeo0
+ evenp evenn oddp oddn vdd 0 rx_frontend

* slicer inputs: wire plus a StrongARM input device (nfin 8 slvt) on every output
csep evenp 0 {2f*cscale*(cwire/0.15f)}
csen evenn 0 {2f*cscale*(cwire/0.15f)}
csop oddp 0 {2f*cscale*(cwire/0.15f)}
cson oddn 0 {2f*cscale*(cwire/0.15f)}
Nsep 0 evenp 0 0 nmos_slvt l=20n nfin=8
Nsen 0 evenn 0 0 nmos_slvt l=20n nfin=8
Nsop 0 oddp 0 0 nmos_slvt l=20n nfin=8
Nson 0 oddn 0 0 nmos_slvt l=20n nfin=8

.control
save all @n.xfe.xtia.nm1[ids]
tran 2p 5.6n

* levels
let im1 = @n.xfe.xtia.nm1[ids]
let diffe = v(evenp) - v(evenn)
meas tran i_m1_mid avg im1 from=0.5n to=1n
meas tran i_m1_one avg im1 from=2.5n to=3n
meas tran i_m1_zero avg im1 from=4.5n to=5n
meas tran i_m1_min min im1 from=0.5n to=5.6n
meas tran i_line_mid avg i(vsense) from=0.5n to=1n
meas tran v_pad_mid avg v(in) from=0.5n to=1n
meas tran v_pad_one avg v(in) from=2.5n to=3n
meas tran v_pad_zero avg v(in) from=4.5n to=5n
meas tran v_tia_mid avg v(xfe.tiaout) from=0.5n to=1n
meas tran v_tia_one avg v(xfe.tiaout) from=2.5n to=3n
meas tran v_tia_zero avg v(xfe.tiaout) from=4.5n to=5n
meas tran s2d_diff_one avg diffe from=2.5n to=3n
meas tran s2d_diff_zero avg diffe from=4.5n to=5n
meas tran s2d_diff_max_16g max diffe from=5.1n to=5.6n
meas tran s2d_diff_min_16g min diffe from=5.1n to=5.6n
meas tran i_frontend avg i(vfe) from=0.5n to=1n
meas tran i_bias avg i(vbias) from=0.5n to=1n
let pad_mid_error_mv = 1000*(v_pad_mid - v(vdd)[0]/2)
let line_mid_ua = 1e6*i_line_mid
let s2d_swing = s2d_diff_one - s2d_diff_zero
let s2d_swing_16g = s2d_diff_max_16g - s2d_diff_min_16g
let p_frontend_mw = -1000*i_frontend*v(vdd)[0]
let p_bias_mw = -1000*i_bias*v(vdd)[0]
let tia_gain_dc = (v_tia_one - v_tia_zero)/(v_pad_one - v_pad_zero)
let i_m1_mid_ma = 1000*i_m1_mid
let i_m1_one_ma = 1000*i_m1_one
let i_m1_zero_ma = 1000*i_m1_zero
let i_m1_min_ma = 1000*i_m1_min
echo "i_m1_mid_ma = $&i_m1_mid_ma"
echo "i_m1_one_ma = $&i_m1_one_ma"
echo "i_m1_zero_ma = $&i_m1_zero_ma"
echo "i_m1_min_ma = $&i_m1_min_ma"
echo "pad_mid_error_mv = $&pad_mid_error_mv"
echo "line_mid_ua = $&line_mid_ua"
echo "s2d_swing = $&s2d_swing"
echo "s2d_swing_16g = $&s2d_swing_16g"
echo "p_frontend_mw = $&p_frontend_mw"
echo "p_bias_mw = $&p_bias_mw"
echo "tia_gain_dc = $&tia_gain_dc"

* replica code at the mid level: even replica against the tia output, no mismatch
* The centre is the first sign change of the gap, interpolated. A gap that never changes sign gives the
* end code beyond which the centre lies, so a centre outside the trim range reads -1 or 64.
dc vindex 0 63 1
let gap = v(xfe.refe) - v(xfe.tiaout)
let replica_step_mv = 1000*(gap[48] - gap[16])/32
let offset_at_code32_codes = -gap[32]/(replica_step_mv/1000)
let centre = 64
if gap[0] > 0
  let centre = -1
end
let code = 0
while code < 63
  if gap[code] <= 0
    if gap[code+1] > 0
      let centre = code + gap[code]/(gap[code] - gap[code+1])
      let code = 63
    end
  end
  let code = code + 1
end
echo "replica_step_mv = $&replica_step_mv"
echo "offset_at_code32_codes = $&offset_at_code32_codes"
echo "replica_centre_code = $&centre"

* input at mid, pad cap taken out of the admittance for R_in
ac dec 10 10e6 10e9
let ztot = v(in)/i(vsense)
let ytia = 1/ztot - j(2*pi*frequency*150e-15*@cpad[capacitance]/150e-15)
let rinv = real(1/ytia)
meas ac r_in find rinv at=10e6
let gtia = abs(v(xfe.tiaout)/v(in))
let gs2d = abs((v(evenp) - v(evenn))/(v(xfe.refe) - v(xfe.tiaout)))
meas ac tia_gain_small find gtia at=10e6
meas ac s2d_gain_8g find gs2d at=8e9
let replica_step_pad_mv = dc1.replica_step_mv/tia_gain_small
echo "replica_step_pad_mv = $&replica_step_pad_mv"
.endc
.end
