V2V regulator: settled rail and its window through back-to-back full-row reads of the read path

* read path of the macro
* V2V is the figure, so the output latches, the read timer and the data latches take no part,
* and each sense output is loaded by one latch input's worth of standard cell. column_decode,
* sl_driver, pd_driver and the VDDD monitor take no part in a read either, so their outputs
* are held low (every SL stage pulling its line to VSS) through 1 kohm.
xmode pgm rd tm_en rstb a3 a4 prog read pcg lds ldw
+ slsel0 slsel1 slsel2 slsel3 rwsel0 rwsel1 rwsel2 rwsel3 vddd 0 mode_decode
xwl rwsel0 rwsel1 rwsel2 rwsel3 hold rwl0 rwl1 rwl2 rwl3 v2v vddd 0 wordline_driver
xarray slhigh slhigh slhigh slhigh slhigh slhigh slhigh slhigh rwl0 rwl1 rwl2 rwl3
+ low low low low low low low low bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 0 fuse_array
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7 pcg lds ldw hold pbias v2v vdd vddd 0
+ dout_buffer
xblbias pbias ib_blb v2v vdd 0 bl_bias
xreg vref v2v trim0 trim1 ib_reg vddd vdd 0 v2v_reg
xbias ib_reg ib_blb vdd 0 bias

* supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
vvref vref_src 0 1.0
rvref vref_src vref 1k

* host inputs: row 0, unprogrammed, normal reads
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
vrd rd_src 0 pwl(0 0 0.2u 0 0.201u {vddd} 0.4u {vddd} 0.401u 0)
rrd rd_src rd 1k
rhold low hold 1k
vslhigh slhigh_src 0 {vdd}
rslhigh slhigh_src slhigh 1k

* sense outputs, one latch input each
xload0 n0 d0 vddd 0 sg13g2_inv_1
xload1 n1 d1 vddd 0 sg13g2_inv_1
xload2 n2 d2 vddd 0 sg13g2_inv_1
xload3 n3 d3 vddd 0 sg13g2_inv_1
xload4 n4 d4 vddd 0 sg13g2_inv_1
xload5 n5 d5 vddd 0 sg13g2_inv_1
xload6 n6 d6 vddd 0 sg13g2_inv_1
xload7 n7 d7 vddd 0 sg13g2_inv_1

.nodeset v(v2v)=2.0 v(pbias)={vdd - 1.0} v(xreg.gate)={vdd - 0.7}
* No latch takes part, so the default truncation error serves; the shunt of 1e12 ohm on
* every node helps the operating points of the mismatch samples.
.option method=gear rshunt=1e12 abstol=1e-10 klu

.control
* One read first, from idle, to find where V2V sits highest and lowest once RD has been low
* for the shortest RD low time of the datasheet (50 ns). Then four reads: the second starts
* 50 ns after the first ends, the third on the V2V peak after the second, and the fourth on
* the V2V dip after the third. The run goes on 1 us past the last read, and the window is
* the lowest and the highest V2V from the first RD rise on.
save v(v2v) v(rd) v(vddd)
let width = 200n
let gap = 50n
let start = 0.2u
let first_fall = start + width
let settle = 1u
let calibration_end = first_fall + settle
tran 2n $&calibration_end 0 2n

meas tran vddd_level find v(vddd) at = 0.19u
meas tran v2v_v find v(v2v) at = 0.19u
meas tran v2v_v find v(v2v) at = 0.398u
let after_from = first_fall + gap
meas tran t_peak max_at v(v2v) from = $&after_from to = $&calibration_end
meas tran t_dip min_at v(v2v) from = $&after_from to = $&calibration_end
let peak_gap = t_peak - first_fall
let dip_gap = t_dip - first_fall
let peak_gap_ns = peak_gap * 1e9
let dip_gap_ns = dip_gap * 1e9
print peak_gap_ns dip_gap_ns

* four reads
let rise1 = start
let rise2 = rise1 + width + gap
let rise3 = rise2 + width + peak_gap
let rise4 = rise3 + width + dip_gap
let finish = rise4 + width + settle
let edges = 0 * vector(34)
let edges[2] = rise1
let edges[4] = rise1 + 1n
let edges[6] = rise1 + width
let edges[8] = rise1 + width + 1n
let edges[10] = rise2
let edges[12] = rise2 + 1n
let edges[14] = rise2 + width
let edges[16] = rise2 + width + 1n
let edges[18] = rise3
let edges[20] = rise3 + 1n
let edges[22] = rise3 + width
let edges[24] = rise3 + width + 1n
let edges[26] = rise4
let edges[28] = rise4 + 1n
let edges[30] = rise4 + width
let edges[32] = rise4 + width + 1n
let edges[5] = vddd_level
let edges[7] = vddd_level
let edges[13] = vddd_level
let edges[15] = vddd_level
let edges[21] = vddd_level
let edges[23] = vddd_level
let edges[29] = vddd_level
let edges[31] = vddd_level
set window_start = "$&start"
set window_end = "$&finish"
alter @vrd[pwl] = edges
tran 2n $&finish 0 2n

meas tran rd_level find v(vddd) at = $window_start
meas tran t_fourth_read when v(rd) = 0.5*rd_level rise = 4
meas tran v2v_low min v(v2v) from = $window_start to = $window_end
meas tran v2v_high max v(v2v) from = $window_start to = $window_end
let v2v_window_v = v2v_low
print v2v_window_v
let v2v_window_v = v2v_high
print v2v_window_v
.endc
.end
