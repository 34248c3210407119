trimlink standby current: regulator on, macro idle
.include $ROOT/cells/trimlink.spice
xdut vdd vddd 0 vref trim0 trim1 a0 a1 a2 a3 a4 din pgm rd tm_en rstb
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb trimlink

* supplies and reference
* Each supply comes through 1 ohm with 100 pF of the chip's supply grid. Without the grid
* capacitance the supply node is stiff, and ngspice stops at the read strobe.
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
vvref vref_src 0 1.0
rvref vref_src vref 1k

* host inputs held idle
vlow low 0 0
vhigh high 0 {vddd}
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
ra4 low a4 1k
rdin low din 1k
rpgm low pgm 1k
rrd low rd 1k
rtm low tm_en 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rrstb high rstb 1k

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

* The operating point of the whole macro needs a hint for the regulator and the load bias.
.nodeset v(xdut.v2v)=2.0 v(xdut.pbias)={vdd - 1.0} v(xdut.xreg.gate)=2.6 v(xdut.hold)=0

* At its default tolerances ngspice stalls at some read strobes with 'timestep too small'.
* The 1e12 ohm shunt on every node adds 1 pA/V, far below device leakage.
.option method=gear rshunt=1e12 abstol=1e-10 klu

* A failed operating point would leave latches undecided, so the figure comes from a transient.
.tran 20n 30u 0 200n
.save i(vvdd) i(vvddd)
.control
run
meas tran i_vdd avg i(vvdd) from=20u to=30u
meas tran i_vddd avg i(vvddd) from=20u to=30u
let i_standby_ua = -(i_vdd + i_vddd) * 1e6
let i_vdd_ua = -i_vdd * 1e6
let i_vddd_ua = -i_vddd * 1e6
print i_standby_ua i_vdd_ua i_vddd_ua
.endc
.end
