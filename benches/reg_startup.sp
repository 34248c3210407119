Start-up of the read rail, the bias reference and the load bias from a 10 us VDD ramp
* VDDD is present from the start and the macro idles. VDD rises linearly from 0 V to its
* corner value in 10 us, so it reaches 90 % at 9 us. The bias current is read across the
* reference's rhigh and the load-bias current across R_ref in bl_bias.

* supplies and reference
vvdd vdd_src 0 pwl(0 0 10u {vdd})
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
vss vss 0 0
vvref vref_src 0 1.0
rvref vref_src vref 1k

* control outputs through 1 kohm, macro idle
vlow low 0 0
vhigh high 0 {vddd}
rlds low lds 1k
rpcg high pcg 1k
rldw low ldw 1k
rt0 low trim0 1k
rt1 low trim1 1k
rprog low prog 1k
rslsel0 low slsel0 1k
rslsel1 low slsel1 1k
rslsel2 low slsel2 1k
rslsel3 low slsel3 1k
rrwsel0 low rwsel0 1k
rrwsel1 low rwsel1 1k
rrwsel2 low rwsel2 1k
rrwsel3 low rwsel3 1k
rpd0 low pd0 1k
rpd1 low pd1 1k
rpd2 low pd2 1k
rpd3 low pd3 1k
rpd4 low pd4 1k
rpd5 low pd5 1k
rpd6 low pd6 1k
rpd7 low pd7 1k

* read rail and bias
xbias ibreg ibblb vdd vss bias
xreg vref v2v trim0 trim1 ibreg vddd vdd vss v2v_reg
xmonitor hold vddd vdd vss vddd_monitor

* read path
.include $ROOT/cells/row_driver.spice
xblbias pbias ibblb v2v vdd vss bl_bias
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7 pcg lds ldw hold pbias v2v vdd vddd vss
+ dout_buffer
xrow slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3 hold
+ slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3 v2v vdd vddd vss row_driver
xarray slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd vss vss fuse_array
xload0 n0 d0 vddd vss sg13g2_inv_1
xload1 n1 d1 vddd vss sg13g2_inv_1
xload2 n2 d2 vddd vss sg13g2_inv_1
xload3 n3 d3 vddd vss sg13g2_inv_1
xload4 n4 d4 vddd vss sg13g2_inv_1
xload5 n5 d5 vddd vss sg13g2_inv_1
xload6 n6 d6 vddd vss sg13g2_inv_1
xload7 n7 d7 vddd vss sg13g2_inv_1

* As in the whole-macro testbenches, ngspice stalls on the read-path nodes without these.
.option method=gear rshunt=1e12 abstol=1e-10 klu

.control
save v(v2v) v(xbias.nr) v(xblbias.vr)
tran 5n 40u 0 20n
let t90 = 9e-6

* V2V: last sample outside 1.8 to 2.2 V, interpolated to the boundary it crossed
meas tran v2v_final find v(v2v) at = 39.9u
if (v2v_final lt 1.8) | (v2v_final gt 2.2)
  echo V2V ends outside 1.8 to 2.2 V, so it never settled
else
  let rail = v(v2v)
  let outside = (rail lt 1.8) | (rail gt 2.2)
  let k = length(rail) - 1
  while outside[k] = 0
    let k = k - 1
  end
  let bound = 1.8
  if rail[k] gt 2.2
    let bound = 2.2
  end
  let t_in = time[k] + (bound - rail[k]) / (rail[k+1] - rail[k]) * (time[k+1] - time[k])
  let t_settle_us = (t_in - t90) * 1e6
  if t_settle_us lt 0
    let t_settle_us = 0
  end
  print t_settle_us
end

* bias and load-bias currents: last sample more than 5 % from the final value
meas tran bias_final find v(xbias.nr) at = 39.9u
let level = v(xbias.nr)
let outside = abs(level - bias_final) gt 0.05 * bias_final
let k = length(level) - 1
while outside[k] = 0
  let k = k - 1
end
let t_bias_settle_us = (time[k+1] - t90) * 1e6
if t_bias_settle_us lt 0
  let t_bias_settle_us = 0
end
print t_bias_settle_us

meas tran load_bias_final find v(xblbias.vr) at = 39.9u
let level = v(xblbias.vr)
let outside = abs(level - load_bias_final) gt 0.05 * load_bias_final
let k = length(level) - 1
while outside[k] = 0
  let k = k - 1
end
let t_load_bias_settle_us = (time[k+1] - t90) * 1e6
if t_load_bias_settle_us lt 0
  let t_load_bias_settle_us = 0
end
print t_load_bias_settle_us
.endc
.end
