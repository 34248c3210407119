V2V regulator start-up from a 10 us VDD ramp
* VDDD is present from the start and the macro idles. VDD rises linearly from 0 V
* to its corner value in 10 us, so it reaches 90 % at 9 us.

* supplies and reference
vdd vdd_s 0 pwl(0 0 10u {vdd})
rvdd vdd_s vdd 1
vddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vss vss 0 0
vref vref_s 0 1.0
rvref vref_s vref 1k

* logic inputs through 1 kohm
vrd rd_s 0 0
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
vld ld_s 0 0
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


.control
save v(v2v) v(vdd) v(ibreg) v(xreg.gate)
tran 5n 60u 0 20n
let t90 = 9e-6
meas tran v2v_final find v(v2v) at = 59.9u
if (v2v_final lt 1.8) | (v2v_final gt 2.2)
  echo V2V ends outside 1.8 to 2.2 V, so it never settled
else
  * last sample outside the window, then interpolate to the boundary it crossed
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
.endc
.end
