Loop stability of the V2V regulator: phase margin in each loop state
* Voltage injection at the OTA input, which is a gate, so the ratio of the two
* sides is the loop gain exactly. The wire estimate rwfb is opened and the probe
* source carries the DC path, so each state keeps its own operating point.

.param load_on=0

* supplies and reference
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vss vss 0 0
vref vref_s 0 1.0
rvref vref_s vref 1k

* logic inputs through 1 kohm
vt0 t0_s 0 0
rt0 t0_s trim0 1k
vt1 t1_s 0 0
rt1 t1_s trim1 1k

* regulator and its bias
xbias ibreg ibblb vdd vss bias
xreg vref v2v trim0 trim1 ibreg vddd vdd vss v2v_reg
* VDDD is up, so the monitor output sits low
rhold vss hold 1k
* The bl_bias state's operating point failed at sf without the hint on the load bias.
.nodeset v(v2v)=2.0 v(xreg.fb)=1.0 v(pbias)={vdd - 1.0} v(xblbias.vr)=0.8 v(xblbias.vt)=0.8

* read path
* The load bias, the output buffer and row 0 of the array, as in a full-row read of a blank
* row. lds switches the strong loads on, so each of the eight intact links carries its read
* current, about 70 uA, from VDD, while V2V holds word line 0 and the sense inverters. With
* lds low the same blocks are the idle load.
xblbias pbias ibblb v2v vdd vss bl_bias
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7
+ pcg lds ldw hold pbias v2v vdd vddd vss dout_buffer
xarray slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 v2v rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd vss vss fuse_array

* read inputs
* Word line 0 sits on V2V, the other word lines and every PD are low, and every SL stage
* pulls its source line low. Precharge and the weak loads stay off.
vld ld_s 0 {load_on*vddd}
rld ld_s lds 1k
rldw vss ldw 1k
rpcg vss pcg 1k
rrwl1 vss rwl1 1k
rrwl2 vss rwl2 1k
rrwl3 vss rwl3 1k
rpd0 vss pd0 1k
rpd1 vss pd1 1k
rpd2 vss pd2 1k
rpd3 vss pd3 1k
rpd4 vss pd4 1k
rpd5 vss pd5 1k
rpd6 vss pd6 1k
rpd7 vss pd7 1k
vslhigh slhigh 0 {vdd}
rslpb0 slhigh slpb0 1k
rslpb1 slhigh slpb1 1k
rslpb2 slhigh slpb2 1k
rslpb3 slhigh slpb3 1k
rslnd0 slhigh slnd0 1k
rslnd1 slhigh slnd1 1k
rslnd2 slhigh slnd2 1k
rslnd3 slhigh slnd3 1k

* loop probes
* The load-bias probe injects at its OTA input too, and carries AC only in the bl_bias state.
vinj xreg.fbs xreg.fb dc 0 ac 1
vinjb xblbias.sense xblbias.vr dc 0 ac 0

.control
* one block a loop state; a further loop appends its own block
alterparam load_on = 0
reset
alter @r.xreg.rwfb[resistance] = 1e12
op
echo state idle: loads off
print v(v2v) v(xreg.gate)
ac dec 40 10 1e9
let loop = -v(xreg.fb) / v(xreg.fbs)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac f_cross when loop_db = 0
meas ac phase_cross find loop_phase at = f_cross
let phase_margin_deg = 180 + 180 / pi * phase_cross
print phase_margin_deg

alterparam load_on = 1
reset
alter @r.xreg.rwfb[resistance] = 1e12
op
echo state full_row: strong loads on, full-row read
print v(v2v) v(xreg.gate)
print v(bl0) v(pbias)
ac dec 40 10 1e9
let loop = -v(xreg.fb) / v(xreg.fbs)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac f_cross when loop_db = 0
meas ac phase_cross find loop_phase at = f_cross
let phase_margin_deg = 180 + 180 / pi * phase_cross
print phase_margin_deg

alterparam load_on = 0
reset
alter @r.xreg.rwfb[resistance] = 1e12
alter @r.xblbias.rwsense[resistance] = 1e12
alter vinj acmag = 0
alter vinjb acmag = 1
op
echo state bl_bias: bit-line load reference, loads off
print v(pbias) v(xblbias.vr) v(xblbias.vt)
ac dec 40 10 1e9
let loop = -v(xblbias.vr) / v(xblbias.sense)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac f_cross when loop_db = 0
meas ac phase_cross find loop_phase at = f_cross
let phase_margin_deg = 180 + 180 / pi * phase_cross
print phase_margin_deg
.endc
.end
