trimlink read current of unblown links over two back-to-back reads
.include $ROOT/cells/trimlink.spice
xdut vdd vddd 0 vref trim0 trim1 a0 a1 a2 a3 a4 din pgm rd tm_en rstb
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb trimlink r_intact=50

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

* host inputs: row 0, unprogrammed, normal read twice
* The 50 ohm links are the low end of the intact range, where the load sees the most headroom.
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
vrd rd_src 0 pwl(0 0 1u 0 1.001u {vddd} 1.301u {vddd} 1.302u 0 1.332u 0 1.333u {vddd} 1.633u {vddd} 1.634u 0)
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

* The operating point of the whole macro needs a hint for the regulator and the load bias.
.nodeset v(xdut.v2v)=2.0 v(xdut.pbias)=1.0 v(xdut.xreg.gate)=2.6 v(xdut.hold)=0

* At its default tolerances ngspice stalls at some read strobes with 'timestep too small'.
* The 1e12 ohm shunt on every node adds 1 pA/V, far below device leakage.
* A read at typical and -40 C stopped at the strobe until the truncation error was tightened.
.option method=gear trtol=1 rshunt=1e12 abstol=1e-10 klu

.tran 1n 2.5u 0 5n
.save v(xdut.xarray.sl_0) v(xdut.xarray.n_0_0) v(xdut.xarray.n_0_1) v(xdut.xarray.n_0_2) v(xdut.xarray.n_0_3) v(xdut.xarray.n_0_4) v(xdut.xarray.n_0_5) v(xdut.xarray.n_0_6) v(xdut.xarray.n_0_7)
.control
run
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_0) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_1) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_2) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_3) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_4) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_5) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_6) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
let i_link_ua = vecmax(abs(v(xdut.xarray.n_0_7) - v(xdut.xarray.sl_0))) / 50 * 1e6
print i_link_ua
.endc
.end
