rx_demux8 bit order with the lane dividers at 8 Gb/s
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include ../netlist/rx_demux8.sp

vdd vdd 0 {vdd}
vdm vdm 0 {vdd}

* 8 GHz clock through a source resistance, splitter and dividers as in the lane
vclk src 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
rclk src cin {100*rscale}
xsplit cin ck ckb vdd 0 clk_split
vrb rbs 0 pwl(0 0 300p 0 320p {vdd})
rrb rbs rb {200*rscale}
xdiv4 ck ckb rb ck4 ck4b vdd 0 clk_div2
xdiv2 ck4 ck4b rb ck2 ck2b vdd 0 clk_div2
xdiv1 ck2 ck2b rb ck1 ck1b vdd 0 clk_div2

* Interleaved PRBS6 at 8 Gb/s with edges near the clock falling edge, as the odd slicer launches them
vdat dsrc 0 pwl(0 {vdd*0} 480p {vdd*0} 490p {vdd*1} 605p {vdd*1}
+ 615p {vdd*0} 855p {vdd*0} 865p {vdd*1} 980p {vdd*1}
+ 990p {vdd*0} 1355p {vdd*0} 1365p {vdd*1} 1730p {vdd*1}
+ 1740p {vdd*0} 1855p {vdd*0} 1865p {vdd*1} 2105p {vdd*1}
+ 2115p {vdd*0} 2480p {vdd*0} 2490p {vdd*1} 3105p {vdd*1}
+ 3115p {vdd*0} 3230p {vdd*0} 3240p {vdd*1} 3480p {vdd*1}
+ 3490p {vdd*0} 3605p {vdd*0} 3615p {vdd*1} 3730p {vdd*1}
+ 3740p {vdd*0} 4230p {vdd*0} 4240p {vdd*1} 4355p {vdd*1}
+ 4365p {vdd*0} 4480p {vdd*0} 4490p {vdd*1} 4605p {vdd*1}
+ 4615p {vdd*0} 4730p {vdd*0} 4740p {vdd*1} 5230p {vdd*1}
+ 5240p {vdd*0} 5730p {vdd*0} 5740p {vdd*1} 5980p {vdd*1}
+ 5990p {vdd*0} 6355p {vdd*0} 6365p {vdd*1} 6480p {vdd*1}
+ 6490p {vdd*0} 6605p {vdd*0} 6615p {vdd*1} 6730p {vdd*1}
+ 6740p {vdd*0} 6980p {vdd*0} 6990p {vdd*1} 7105p {vdd*1}
+ 7115p {vdd*0} 7355p {vdd*0} 7365p {vdd*1} 7480p {vdd*1}
+ 7490p {vdd*0} 7730p {vdd*0} 7740p {vdd*1} 7855p {vdd*1}
+ 7865p {vdd*0} 8230p {vdd*0} 8240p {vdd*1} 8605p {vdd*1}
+ 8615p {vdd*0} 8730p {vdd*0} 8740p {vdd*1} 9105p {vdd*1}
+ 9115p {vdd*0} 9355p {vdd*0} 9365p {vdd*1})
Ndp1 db dsrc vdd vdd pmos_lvt l=20n nfin=2
Ndn1 db dsrc 0 0 nmos_lvt l=20n nfin=2
Ndp2 d db vdd vdd pmos_lvt l=20n nfin=2
Ndn2 d db 0 0 nmos_lvt l=20n nfin=2

xdut d ck4 ck4b ck2 ck2b ck1 ck1b q0 q1 q2 q3 q4 q5 q6 q7 vdm 0 rx_demux8
.param cload=0.5f
cq0 q0 0 {cload*cscale}
cq1 q1 0 {cload*cscale}
cq2 q2 0 {cload*cscale}
cq3 q3 0 {cload*cscale}
cq4 q4 0 {cload*cscale}
cq5 q5 0 {cload*cscale}
cq6 q6 0 {cload*cscale}
cq7 q7 0 {cload*cscale}

.option rshunt=1e9
.tran 2.5p 4.5n

.control
run
set tranplot = $curplot
compose bits values 0 0 0 1 0 0 1 0 0 0 1 1 1 0 1 1 0 0 0 1 1 1 1 1 0 1 1 0 1 0 0 0 0 1 0 1 0 1 1 1 1 0 0 0 0 1 1 0 0 0 1 0 1 0 0 1 0 0 1 0 0 1 0 0 0 1 1 1 0 1 1 1 0 0 1 1
let tbit0 = 110e-12 + 10e-12
let half = v(vdd)[0] / 2

* ck1 rising edges 3 to 5, the first at which every output holds a sent bit
* A failed measure keeps the value before it, so missing edges stay at 0 and no lag is accepted.
let tck3 = 0
let tck4 = 0
let tck5 = 0
meas tran tck3 when v(ck1)=$&half rise=3
meas tran tck4 when v(ck1)=$&half rise=4
meas tran tck5 when v(ck1)=$&half rise=5
let edges = vector(3)
let edges[0] = tck3
let edges[1] = tck4
let edges[2] = tck5
let newest = floor((edges - tbit0) / 125e-12)
meas tran idemux avg i(vdm) from=$&tck3 to=$&tck5
let demux_power_uw = -idemux * v(vdd)[0] * 1e6
echo demux_power_uw = $&demux_power_uw

* outputs at each edge, q0 holds the oldest bit of the word
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let index = floor({$tranplot}.edges / (time[1] - time[0]) + 0.5)
let newest = {$tranplot}.newest
let sent = {$tranplot}.bits
let limit = {$tranplot}.half
let sampled = {$tranplot}.edges
let words = vector(24)
let m = 0
while m < 3
  let k = index[m]
  let i = 0
  while i < 8
    let w = 8 * m + i
    let words[w] = v(q$&i)[k] gt limit
    let i = i + 1
  end
  let m = m + 1
end

* the word lag whose bits match all 24 samples, q0 oldest
let found = -1
let count = 0
let lag = 7
while lag < 48
  let misses = 0
  let m = 0
  while m < 3
    let i = 0
    while i < 8
      let k = newest[m] - lag + i
      let w = 8 * m + i
      if k < 0
        let misses = misses + 1
      else
        if words[w] ne sent[k]
          let misses = misses + 1
        end
      end
      let i = i + 1
    end
    let m = m + 1
  end
  if misses eq 0
    let found = lag
    let count = count + 1
  end
  let lag = lag + 1
end
let order_found = count eq 1
if sampled[0] le 0 | sampled[1] le sampled[0] | sampled[2] le sampled[1]
  let order_found = 0
end
echo q0_lag_bits = $&found
echo order_found = $&order_found
.endc
.end
