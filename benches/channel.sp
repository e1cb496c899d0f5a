interposer channel loss between 50 ohm ports
.param rscale=1 cscale=1 cwire=0.15f
.include interposer.sp

* victim ports
Vsource source 0 dc 0 ac 1
Rsource source victim_in {50*rscale}
Rload victim_out 0 {50*rscale}

* neighbours terminated at both ends
Rleft_in left_in 0 {50*rscale}
Rleft_out left_out 0 {50*rscale}
Rright_in right_in 0 {50*rscale}
Rright_out right_out 0 {50*rscale}

Xchannel left_in victim_in right_in left_out victim_out right_out interposer

.ac lin 41 0 20g
.save v(victim_out)

* s21 is twice the load voltage over the source voltage
* ngspice 45 builds no save list from vm() in a batch .meas, so the node is saved by name
.meas ac load_8g find vm(victim_out) at=8g
.meas ac loss_8g_db param='-20*log10(2*load_8g)'

.end
