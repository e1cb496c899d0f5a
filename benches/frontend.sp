rx_frontend operating point, levels and input match
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.temp 25
.include cells/bias_gen.sp
.include cells/rx_tia.sp
.include cells/rx_replica.sp
.include cells/rx_s2d.sp
.include netlist/rx_frontend.sp

* supplies
vfe vdd 0 {vdd}
vbias vddb 0 {vdd}
vstby stby 0 0
Xbias nb pb stby vddb 0 bias_gen

* rail-to-rail 50 ohm driver: mid, one, zero, mid, then 1010 at 16 Gb/s
vdrv src 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 2n {vdd/2} 2.025n {vdd} 4n {vdd} 4.025n 0 6n 0 6.025n {vdd/2} 8n {vdd/2}
+ 8.025n {vdd} 8.0625n {vdd} 8.0875n 0 8.125n 0 8.15n {vdd} 8.1875n {vdd} 8.2125n 0 8.25n 0 8.275n {vdd}
+ 8.3125n {vdd} 8.3375n 0 8.375n 0 8.4n {vdd} 8.4375n {vdd} 8.4625n 0 8.5n 0 8.525n {vdd} 8.5625n {vdd} 8.5875n 0)
rdrv src srcr 50
vsense srcr in 0
cpad in 0 {150f*cscale}

* codes at the centre
vce5 bite5 0 1
vce4 bite4 0 0
vce3 bite3 0 0
vce2 bite2 0 0
vce1 bite1 0 0
vce0 bite0 0 0
bce5 codee5 0 v=v(vdd)*v(bite5)
bce4 codee4 0 v=v(vdd)*v(bite4)
bce3 codee3 0 v=v(vdd)*v(bite3)
bce2 codee2 0 v=v(vdd)*v(bite2)
bce1 codee1 0 v=v(vdd)*v(bite1)
bce0 codee0 0 v=v(vdd)*v(bite0)
vco5 codeo5 0 {vdd}
vco4 codeo4 0 0
vco3 codeo3 0 0
vco2 codeo2 0 0
vco1 codeo1 0 0
vco0 codeo0 0 0

Xfe in nb pb stby codee5 codee4 codee3 codee2 codee1 codee0 codeo5 codeo4 codeo3 codeo2 codeo1 codeo0
+ evenp evenn oddp oddn vdd 0 rx_frontend

* slicer inputs: wire plus a StrongARM input device (nfin 4 slvt) on every output
csep evenp 0 {2f*cscale}
csen evenn 0 {2f*cscale}
csop oddp 0 {2f*cscale}
cson oddn 0 {2f*cscale}
Nsep 0 evenp 0 0 nmos_slvt l=20n nfin=4
Nsen 0 evenn 0 0 nmos_slvt l=20n nfin=4
Nsop 0 oddp 0 0 nmos_slvt l=20n nfin=4
Nson 0 oddn 0 0 nmos_slvt l=20n nfin=4

.control
* scratch vectors of the code sweep live in the constants plot, which every later plot can see
let gain = 0
let tiamid = 0
let refcode = vector(64)
let c = 0
save all @n.xfe.xtia.nm1[ids] @n.xfe.xtia.nm2a[ids] @n.xfe.xtia.nm2b[ids] @n.xfe.xtia.nm4a[ids] @n.xfe.xtia.nm4b[ids]
+ @n.xfe.xrepe.nm2a[ids] @n.xfe.xrepe.nm2b[ids] @n.xfe.xrepe.nm4a[ids] @n.xfe.xrepe.nm4b[ids] @n.xfe.xrepe.nco[ids]
+ @n.xfe.xs2de.nm3a[ids] @n.xfe.xs2de.nm3b[ids]
tran 1p 8.8n

* levels
let im1 = @n.xfe.xtia.nm1[ids]
let itia = -(@n.xfe.xtia.nm2a[ids] + @n.xfe.xtia.nm2b[ids] + @n.xfe.xtia.nm4a[ids] + @n.xfe.xtia.nm4b[ids])
let irep = -(@n.xfe.xrepe.nm2a[ids] + @n.xfe.xrepe.nm2b[ids] + @n.xfe.xrepe.nm4a[ids] + @n.xfe.xrepe.nm4b[ids] + @n.xfe.xrepe.nco[ids])
let is2d = @n.xfe.xs2de.nm3a[ids] + @n.xfe.xs2de.nm3b[ids]
let ibias = -i(vbias)
let ife = -i(vfe)
let diffe = v(evenp) - v(evenn)
let cme = (v(evenp) + v(evenn))/2
meas tran i_m1_mid avg im1 from=1.5n to=2n
meas tran i_m1_one avg im1 from=3.5n to=4n
meas tran i_m1_zero avg im1 from=5.5n to=6n
meas tran i_m1_min min im1 from=1n to=8.8n
meas tran i_line_one avg i(vsense) from=3.5n to=4n
meas tran i_line_zero avg i(vsense) from=5.5n to=6n
meas tran v_in_mid avg v(in) from=1.5n to=2n
meas tran v_in_one avg v(in) from=3.5n to=4n
meas tran v_in_zero avg v(in) from=5.5n to=6n
meas tran v_tia_mid avg v(xfe.tiaout) from=1.5n to=2n
meas tran v_tia_one avg v(xfe.tiaout) from=3.5n to=4n
meas tran v_tia_zero avg v(xfe.tiaout) from=5.5n to=6n
meas tran v_ref_even avg v(xfe.refe) from=1.5n to=2n
meas tran s2d_diff_one avg diffe from=3.5n to=4n
meas tran s2d_diff_zero avg diffe from=5.5n to=6n
meas tran s2d_cm_mid avg cme from=1.5n to=2n
meas tran s2d_diff_max_16g max diffe from=8.1n to=8.65n
meas tran s2d_diff_min_16g min diffe from=8.1n to=8.65n
meas tran i_tia avg itia from=1.5n to=2n
meas tran i_replica avg irep from=1.5n to=2n
meas tran i_s2d avg is2d from=1.5n to=2n
meas tran i_bias avg ibias from=1.5n to=2n
meas tran i_frontend avg ife from=1.5n to=2n
let s2d_swing = s2d_diff_one - s2d_diff_zero
let s2d_swing_16g = s2d_diff_max_16g - s2d_diff_min_16g
let p_tia_mw = 1000*i_tia*v(vdd)[0]
let p_replica_mw = 1000*i_replica*v(vdd)[0]
let p_s2d_mw = 1000*i_s2d*v(vdd)[0]
let p_bias_mw = 1000*i_bias*v(vdd)[0]
let tia_gain_dc = (v_tia_one - v_tia_zero)/(v_in_one - v_in_zero)
echo "s2d_swing = $&s2d_swing"
echo "s2d_swing_16g = $&s2d_swing_16g"
echo "tia_gain_dc = $&tia_gain_dc"
echo "p_tia_mw = $&p_tia_mw"
echo "p_replica_mw = $&p_replica_mw"
echo "p_s2d_mw = $&p_s2d_mw"
echo "p_bias_mw = $&p_bias_mw"

* input match at the mid level, pad cap removed from the admittance for R_in and C_in
ac dec 20 10e6 20e9
let ztot = v(in)/i(vsense)
let ytia = 1/ztot - j(2*pi*frequency*150e-15*@cpad[capacitance]/150e-15)
let rinv = real(1/ytia)
let cinv = imag(ytia)/(2*pi*frequency)
let gam = (ztot - 50)/(ztot + 50)
let rloss = -20*log10(abs(gam))
let gtia = abs(v(xfe.tiaout)/v(in))
let gs2d = abs((v(evenp) - v(evenn))/(v(xfe.refe) - v(xfe.tiaout)))
meas ac r_in find rinv at=10e6
meas ac c_in find cinv at=1e9
meas ac c_in_8g find cinv at=8e9
meas ac return_loss_8g find rloss at=8e9
meas ac return_loss_min min rloss from=10e6 to=8e9
meas ac tia_gain_ss find gtia at=10e6
meas ac s2d_gain_8g find gs2d at=8e9

* replica code sweep at the mid level, even replica, no mismatch
let const.gain = tia_gain_ss
op
let const.tiamid = v(xfe.tiaout)
while c < 64
  let b = c
  alter vce0 dc = (b % 2)
  let b = floor(b/2)
  alter vce1 dc = (b % 2)
  let b = floor(b/2)
  alter vce2 dc = (b % 2)
  let b = floor(b/2)
  alter vce3 dc = (b % 2)
  let b = floor(b/2)
  alter vce4 dc = (b % 2)
  let b = floor(b/2)
  alter vce5 dc = (b % 2)
  op
  let const.refcode[const.c] = v(xfe.refe) - const.tiamid
  let const.c = const.c + 1
end
setplot const
let best = 0
let c = 1
while c < 64
  if abs(refcode[c]) < abs(refcode[best])
    let best = c
  end
  let c = c + 1
end
let err = refcode[best]
let offset_at_match_mv = 1000*err
let step_out_mv = 1000*(refcode[48] - refcode[16])/32
let step_pad_mv = step_out_mv/gain
let range_up_pad_mv = 1000*(refcode[63] - refcode[32])/gain
let range_down_pad_mv = 1000*(refcode[32] - refcode[0])/gain
echo "replica_match_code = $&best"
echo "replica_offset_at_match_mv = $&offset_at_match_mv"
echo "replica_step_out_mv = $&step_out_mv"
echo "replica_step_pad_mv = $&step_pad_mv"
echo "replica_range_up_pad_mv = $&range_up_pad_mv"
echo "replica_range_down_pad_mv = $&range_down_pad_mv"
.endc
.end
