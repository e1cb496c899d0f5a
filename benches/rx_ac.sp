receive pad return loss at the mid level
.include ../netlist/rx_frontend.sp

* The return-loss row sweeps rscale at every corner, and the deck reads it back so that the run names it.
.param spread={rscale}

* supplies and bias
vfe vdd 0 {vdd}
vstby stby 0 0
Xbias nb pb stby vdd 0 bias_gen
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}

* 50 ohm port at the driver's mid level
vport src 0 dc {vdd/2} ac 1
rport src srcr 50
vsense srcr in 0

* pad, microbump and ESD, as at the end of the lane's channel
cpad in 0 {150f*cscale}

* replicas at code 32
vcode_high high 0 {vdd}
Xfe in nb pb stby high 0 0 0 0 0 high 0 0 0 0 0 evenp evenn oddp oddn vdd 0 rx_frontend

* slicer inputs: wire plus a StrongARM input device on every output
csep evenp 0 {2f*cscale*(cwire/0.15f)}
csen evenn 0 {2f*cscale*(cwire/0.15f)}
csop oddp 0 {2f*cscale*(cwire/0.15f)}
cson oddn 0 {2f*cscale*(cwire/0.15f)}
Nsep 0 evenp 0 0 nmos_slvt l=20n nfin=8
Nsen 0 evenn 0 0 nmos_slvt l=20n nfin=8
Nsop 0 oddp 0 0 nmos_slvt l=20n nfin=8
Nson 0 oddn 0 0 nmos_slvt l=20n nfin=8

.control
op
let vpad = v(in)
echo "v_pad_mid = $&vpad"
ac lin 800 10e6 8e9
let zpad = v(in)/i(vsense)
let gamma = (zpad - 50)/(zpad + 50)
let rloss = -20*log10(abs(gamma))
let rpad = real(zpad)
meas ac return_loss_db min rloss from=10e6 to=8e9
meas ac return_loss_8g_db find rloss at=8e9
meas ac r_pad_low find rpad at=10e6
.endc
.end
