V2V regulator: settled rail idle and at a full-row read load
* The load is a transistor equivalent of the read path: a 4 uA PMOS reference on
* V2V as in bl_bias, eight strong bit-line loads into intact links, and the word
* line. The macro idles for 2 us from the operating point. rden rises at 2 us, the
* loads and the word line turn on 20 ns later for 1 us, and rden falls at 3.1 us.

* supplies and reference
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vss vss 0 0
vref vref_s 0 1.0
rvref vref_s vref 1k

* logic inputs through 1 kohm
vrd rd_s 0 pwl(0 0 2u 0 2.001u {vddd} 3.1u {vddd} 3.101u 0)
rrd rd_s rden 1k
vt0 t0_s 0 0
rt0 t0_s trim0 1k
vt1 t1_s 0 0
rt1 t1_s trim1 1k

* regulator and its bias
xbias ibreg ibblb vdd vss bias
xd_blb ibblb ibblb vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xreg vref v2v trim0 trim1 rden ibreg vddd vdd vss v2v_reg

* read load equivalent
* A 4 uA PMOS reference on V2V and eight mirrors at 17 times, each into an intact
* link and read NMOS (10 kohm), switched by lds as in a full-row read.
xmlref pbias pbias v2v v2v sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrlref pbias vss vss rppd w=1u l=1150u b=0
vld ld_s 0 pwl(0 0 2.02u 0 2.021u {vdd} 3.02u {vdd} 3.021u 0)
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

* word line equivalent, RWL driver and eight read-NMOS gates
vwl wl_s 0 pwl(0 {vdd} 2.02u {vdd} 2.021u 0 3.02u 0 3.021u {vdd})
rwl wl_s wlg 1k
xmwl rwl wlg v2v v2v sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmwln rwl wlg vss vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
cwl rwl vss 0.4p

.control
save v(v2v) v(xreg.gate) i(vdd)
tran 1n 8u 0 5n
meas tran v2v_v find v(v2v) at = 1.95u
meas tran pass_gate_idle_v find v(xreg.gate) at = 1.95u
meas tran idle_supply_a avg i(vdd) from = 1.5u to = 1.95u
meas tran v2v_v find v(v2v) at = 3.01u
meas tran pass_gate_load_v find v(xreg.gate) at = 3.01u
meas tran load_supply_a avg i(vdd) from = 2.9u to = 3.0u
meas tran v2v_droop_min_v min v(v2v) from = 2.02u to = 3.02u
meas tran v2v_at_100ns_v find v(v2v) at = 2.12u
meas tran v2v_release_max_v max v(v2v) from = 3.02u to = 8u
meas tran v2v_end_v find v(v2v) at = 7.95u
let idle_supply_ua = -idle_supply_a * 1e6
let load_supply_ma = -load_supply_a * 1e3
print idle_supply_ua load_supply_ma
.endc
.end
