* interposer trace bench model, 3 mm, victim between two neighbours
* frequency-dependent dielectric after A 10Gb/s serial communication transceiver in 0.13 um CMOS
* for a 2m micro twisted-pair cable, Section 2.1, reduced here to one relaxation branch per section

* one pi section of the three coupled conductors, values per mm
* a trace of a few hundred ohm/cm would lose more than 2.5 dB at dc between 50 ohm ports, so
* 35 ohm/cm is used and the line is RC-like only up to about 1.4 GHz, where R equals wL
* skin pairs raise R to 1.45x dc at 8 GHz and 2x at 20 GHz
* the relaxation branch at 10 GHz peaks near a loss tangent of 0.11
.subckt interposer_section left_a victim_a right_a left_b victim_b right_b
+ length=0.428571 rdc=3.5 lext=0.35n cself=0.1p cdiel=0.025p fdiel=10g gself=10u
+ skin1=0.4 fskin1=5g skin2=1.2 fskin2=20g kmutual=0.3 cratio=0.2
.param twopi=6.283185307
.param rseries={rdc*length}
.param rskin1={skin1*rdc*length}
.param lskin1={skin1*rdc*length/(twopi*fskin1)}
.param rskin2={skin2*rdc*length}
.param lskin2={skin2*rdc*length/(twopi*fskin2)}
.param lseries={lext*length}
.param chalf={cself*length/2}
.param cdhalf={cdiel*length/2}
.param rdhalf={1/(twopi*fdiel*cdiel*length/2)}
.param rghalf={2/(gself*length)}
.param cmhalf={cratio*(cself+cdiel)*length/2}

* series branches
Rl_dc left_a left_1 {rseries}
Rl_s1 left_1 left_2 {rskin1}
Ll_s1 left_1 left_2 {lskin1}
Rl_s2 left_2 left_3 {rskin2}
Ll_s2 left_2 left_3 {lskin2}
Ll left_3 left_b {lseries}

Rv_dc victim_a victim_1 {rseries}
Rv_s1 victim_1 victim_2 {rskin1}
Lv_s1 victim_1 victim_2 {lskin1}
Rv_s2 victim_2 victim_3 {rskin2}
Lv_s2 victim_2 victim_3 {lskin2}
Lv victim_3 victim_b {lseries}

Rr_dc right_a right_1 {rseries}
Rr_s1 right_1 right_2 {rskin1}
Lr_s1 right_1 right_2 {lskin1}
Rr_s2 right_2 right_3 {rskin2}
Lr_s2 right_2 right_3 {lskin2}
Lr right_3 right_b {lseries}

Klv Ll Lv {kmutual}
Kvr Lv Lr {kmutual}
* the outer pair couples at the product of the adjacent coefficients, so the K set is complete
Klr Ll Lr {kmutual*kmutual}

* shunt branches, half at each end
Cl_a left_a 0 {chalf}
Rl_da left_a left_da {rdhalf}
Cl_da left_da 0 {cdhalf}
Rl_ga left_a 0 {rghalf}
Cl_b left_b 0 {chalf}
Rl_db left_b left_db {rdhalf}
Cl_db left_db 0 {cdhalf}
Rl_gb left_b 0 {rghalf}

Cv_a victim_a 0 {chalf}
Rv_da victim_a victim_da {rdhalf}
Cv_da victim_da 0 {cdhalf}
Rv_ga victim_a 0 {rghalf}
Cv_b victim_b 0 {chalf}
Rv_db victim_b victim_db {rdhalf}
Cv_db victim_db 0 {cdhalf}
Rv_gb victim_b 0 {rghalf}

Cr_a right_a 0 {chalf}
Rr_da right_a right_da {rdhalf}
Cr_da right_da 0 {cdhalf}
Rr_ga right_a 0 {rghalf}
Cr_b right_b 0 {chalf}
Rr_db right_b right_db {rdhalf}
Cr_db right_db 0 {cdhalf}
Rr_gb right_b 0 {rghalf}

* coupling to the victim
Clv_a left_a victim_a {cmhalf}
Cvr_a victim_a right_a {cmhalf}
Clv_b left_b victim_b {cmhalf}
Cvr_b victim_b right_b {cmhalf}
.ends interposer_section

* pad, microbump and ESD at one end of every conductor
.subckt interposer_pads left victim right
Cleft left 0 {150f*cscale}
Cvictim victim 0 {150f*cscale}
Cright right 0 {150f*cscale}
.ends interposer_pads

.subckt interposer left_in victim_in right_in left_out victim_out right_out
* seven sections stay within 0.1 dB of a 28-section ladder in S21 up to 20 GHz, six do not
Xpads_in left_in victim_in right_in interposer_pads
X1 left_in victim_in right_in left_1 victim_1 right_1 interposer_section
X2 left_1 victim_1 right_1 left_2 victim_2 right_2 interposer_section
X3 left_2 victim_2 right_2 left_3 victim_3 right_3 interposer_section
X4 left_3 victim_3 right_3 left_4 victim_4 right_4 interposer_section
X5 left_4 victim_4 right_4 left_5 victim_5 right_5 interposer_section
X6 left_5 victim_5 right_5 left_6 victim_6 right_6 interposer_section
X7 left_6 victim_6 right_6 left_out victim_out right_out interposer_section
Xpads_out left_out victim_out right_out interposer_pads
.ends interposer
