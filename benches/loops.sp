Loop stability of the V2V regulator: phase margin in each loop state
* Voltage injection at the OTA input, which is a gate, so the ratio of the two
* sides is the loop gain exactly. The wire estimate rwfb is opened and the probe
* source carries the DC path, so each state keeps its own operating point.

.param rd_on=0 load_on=0 bleed_off=0

* supplies and reference
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vss vss 0 0
vref vref_s 0 1.0
rvref vref_s vref 1k

* logic inputs through 1 kohm
vrd rd_s 0 {rd_on*vddd}
rrd rd_s rden 1k
vt0 t0_s 0 0
rt0 t0_s trim0 1k
vt1 t1_s 0 0
rt1 t1_s trim1 1k

* regulator and its bias
xbias ibreg ibblb vdd vss bias
xreg vref v2v trim0 trim1 rden ibreg vddd vdd vss hold v2v_reg
* VDDD is up, so the monitor output sits low
rhold vss hold 1k
* The bl_bias state's operating point failed at sf without the hint on the load bias.
.nodeset v(v2v)=2.0 v(xreg.fb)=1.0 v(pbias_bl)=1.0 v(xblbias.vr)=0.8 v(xblbias.vt)=0.8

* read load equivalent
* A 4 uA PMOS reference on V2V and eight mirrors at 17 times, each into an intact
* link and read NMOS (10 kohm), switched by lds as in a full-row read.
xmlref pbias pbias v2v v2v sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrlref pbias vss vss rppd w=1u l=1150u b=0
vld ld_s 0 {load_on*vdd}
rld ld_s lds 1k
xmld0 bl0 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xmld1 bl1 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xmld2 bl2 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xmld3 bl3 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xmld4 bl4 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xmld5 bl5 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xmld6 bl6 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xmld7 bl7 pbias v2v v2v sg13_hv_pmos w=34u l=1u ng=4 as=10.2p ad=10.2p ps=68.6u pd=68.6u
xsw0 bl0 lds cl0 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsw1 bl1 lds cl1 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsw2 bl2 lds cl2 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsw3 bl3 lds cl3 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsw4 bl4 lds cl4 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsw5 bl5 lds cl5 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsw6 bl6 lds cl6 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsw7 bl7 lds cl7 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrc0 cl0 vss vss rppd w=1u l=38.5u b=0
xrc1 cl1 vss vss rppd w=1u l=38.5u b=0
xrc2 cl2 vss vss rppd w=1u l=38.5u b=0
xrc3 cl3 vss vss rppd w=1u l=38.5u b=0
xrc4 cl4 vss vss rppd w=1u l=38.5u b=0
xrc5 cl5 vss vss rppd w=1u l=38.5u b=0
xrc6 cl6 vss vss rppd w=1u l=38.5u b=0
xrc7 cl7 vss vss rppd w=1u l=38.5u b=0

* Forces the bleed latch off for the boost tail, the last microsecond of the
* read window after the bleed has ended
ibleedoff xreg.lb2 vss {bleed_off*100u}

* bit-line load bias
* bl_bias takes the second bias output in place of a diode, and the dout_buffer gates load
* its pbias with every load off. Its probe injects at its OTA input, like the regulator's.
xblbias pbias_bl ibblb v2v vdd vss bl_bias
xdoutl bll0 bll1 bll2 bll3 bll4 bll5 bll6 bll7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ pcgl ldl ldl ldl pbias_bl v2v vddd vss dout_buffer
rpcgl vddd pcgl 1k
rldl vss ldl 1k
vinjb xblbias.sense xblbias.vr dc 0 ac 0

* loop probe
vinj xreg.fbs xreg.fb dc 0 ac 1

.control
* one block a loop state; a further loop appends its own block
alterparam rd_on = 0
alterparam load_on = 0
reset
alter @r.xreg.rwfb[resistance] = 1e12
op
echo state idle: boost off, idle load
print v(v2v) v(xreg.gate)
ac dec 40 10 1e9
let loop = -v(xreg.fb) / v(xreg.fbs)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac f_cross when loop_db = 0
meas ac phase_cross find loop_phase at = f_cross
let phase_margin_deg = 180 + 180 / pi * phase_cross
print phase_margin_deg

alterparam rd_on = 1
alterparam load_on = 1
reset
alter @r.xreg.rwfb[resistance] = 1e12
op
echo state full_boost: boost on, full-row load
print v(v2v) v(xreg.gate)
ac dec 40 10 1e9
let loop = -v(xreg.fb) / v(xreg.fbs)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac f_cross when loop_db = 0
meas ac phase_cross find loop_phase at = f_cross
let phase_margin_deg = 180 + 180 / pi * phase_cross
print phase_margin_deg

alterparam rd_on = 1
alterparam load_on = 0
reset
alter @r.xreg.rwfb[resistance] = 1e12
op
echo state light_boost: boost on, bleed and idle load only
print v(v2v) v(xreg.gate)
ac dec 40 10 1e9
let loop = -v(xreg.fb) / v(xreg.fbs)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac f_cross when loop_db = 0
meas ac phase_cross find loop_phase at = f_cross
let phase_margin_deg = 180 + 180 / pi * phase_cross
print phase_margin_deg

alterparam rd_on = 1
alterparam load_on = 0
alterparam bleed_off = 1
reset
alter @r.xreg.rwfb[resistance] = 1e12
op
echo state boost_tail: boost on, bleed off, idle load
print v(v2v) v(xreg.gate)
ac dec 40 10 1e9
let loop = -v(xreg.fb) / v(xreg.fbs)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac f_cross when loop_db = 0
meas ac phase_cross find loop_phase at = f_cross
let phase_margin_deg = 180 + 180 / pi * phase_cross
print phase_margin_deg
alterparam rd_on = 0
alterparam load_on = 0
alterparam bleed_off = 0
reset
alter @r.xreg.rwfb[resistance] = 1e12
alter @r.xblbias.rwsense[resistance] = 1e12
alter vinj acmag = 0
alter vinjb acmag = 1
op
echo state bl_bias: bit-line load reference, loads off
print v(pbias_bl) v(xblbias.vr) v(xblbias.vt)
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
