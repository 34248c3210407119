V2V regulator: settled rail idle and through a full-row read of the whole macro
.include $ROOT/cells/trimlink.spice
xdut vdd vddd 0 vref trim0 trim1 a0 a1 a2 a3 a4 din pgm rd tm_en rstb
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb trimlink

* supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
vvref vref_src 0 1.0
rvref vref_src vref 1k

* host inputs: row 0, unprogrammed, one normal read held for 1 us
* A blank row draws the full load current, eight intact links at once.
vlow low 0 0
vhigh high 0 {vddd}
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
ra4 low a4 1k
rdin low din 1k
rpgm low pgm 1k
rtm low tm_en 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rrstb high rstb 1k
vrd rd_src 0 pwl(0 0 0.5u 0 0.501u {vddd} 1.5u {vddd} 1.501u 0)
rrd rd_src rd 1k

* output loads
xload0 n0 dout0 vddd 0 sg13g2_inv_1
xload1 n1 dout1 vddd 0 sg13g2_inv_1
xload2 n2 dout2 vddd 0 sg13g2_inv_1
xload3 n3 dout3 vddd 0 sg13g2_inv_1
xload4 n4 dout4 vddd 0 sg13g2_inv_1
xload5 n5 dout5 vddd 0 sg13g2_inv_1
xload6 n6 dout6 vddd 0 sg13g2_inv_1
xload7 n7 dout7 vddd 0 sg13g2_inv_1
xloadp np pfb vddd 0 sg13g2_inv_1

.nodeset v(xdut.v2v)=2.0 v(xdut.pbias)=1.0 v(xdut.xreg.gate)=2.6 v(xdut.hold)=0
.option method=gear rshunt=1e12 abstol=1e-10 klu

.control
save v(xdut.v2v) v(xdut.xcontrol.strobe) v(vddd) i(vvdd)
* The run ends just after RD falls. The boost ends about 2.4 us later, where the
* whole macro tends to stop with 'timestep too small', and no row reads that part.
tran 2n 1.6u 0 5n
meas tran vddd_level find v(vddd) at = 0.45u
meas tran v2v_v find v(xdut.v2v) at = 0.45u
meas tran idle_supply_a avg i(vvdd) from = 0.2u to = 0.45u
meas tran v2v_strobe_v find v(xdut.v2v) when v(xdut.xcontrol.strobe) = 0.5*vddd_level fall = 1
meas tran v2v_droop_min_v min v(xdut.v2v) from = 0.5u to = 1.5u
meas tran v2v_v find v(xdut.v2v) at = 1.49u
meas tran load_supply_a avg i(vvdd) from = 1.4u to = 1.49u
meas tran t_strobe when v(xdut.xcontrol.strobe) = 0.5*vddd_level fall = 1
let t_strobe_ns = (t_strobe - 0.5005u) * 1e9
let idle_supply_ua = -idle_supply_a * 1e6
let load_supply_ma = -load_supply_a * 1e3
print t_strobe_ns idle_supply_ua load_supply_ma
.endc
.end
