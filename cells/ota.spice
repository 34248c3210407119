* ota: folded-cascode OTA for v2v_reg and bl_bias
* inp/inn 0.6 to 1.0 V, out rises with inp and swings 0.3 V to vdd - 0.3 V, ib sinks 1 uA
.subckt ota inp inn out ib vdd vss

* The devices were sized for a 30x read boost of the bias, which V2V needed while it
* carried the read current. Both loops now run at the 0.25 uA unit only.

* bias input, 0.25 uA unit
* L=4 for mirror accuracy at 0.13 uA/um, gm/ID near 13 (tt 25 C)
xmnb ib ib vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmnu pb ib vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* pmos bias mirror, 0.31 uA/um at L=1 under the boost, gm/ID near 12
xmpd pb pb vdd vdd sg13_hv_pmos w=24u l=1u ng=2 as=7.2p ad=7.2p ps=48.6u pd=48.6u
xmpt tail pb vdd vdd sg13_hv_pmos w=48u l=1u ng=4 as=14.4p ad=14.4p ps=96.6u pd=96.6u
xmpn nb pb vdd vdd sg13_hv_pmos w=24u l=1u ng=2 as=7.2p ad=7.2p ps=48.6u pd=48.6u
xmpc vbnc pb vdd vdd sg13_hv_pmos w=24u l=1u ng=2 as=7.2p ad=7.2p ps=48.6u pd=48.6u

* input pair, body on the common source
* gm/ID near 20 (0.19 uA/um at L=1 under the boost)
xm1 f1 inp tail tail sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=80.6u pd=80.6u
xm2 f2 inn tail tail sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=80.6u pd=80.6u

* folding sinks at twice the unit current
xmnd nb nb vss vss sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xms1 f1 nb vss vss sg13_hv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xms2 f2 nb vss vss sg13_hv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* nmos cascodes and their gate bias
* The bias diode is about 40 times weaker than a cascode, which leaves the sinks 0.13 V.
xmc1 a vbnc f1 vss sg13_hv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xmc2 out vbnc f2 vss sg13_hv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xmcb vbnc vbnc vss vss sg13_hv_nmos w=1.5u l=4u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* wide-swing pmos cascode mirror
xmp3 p3 a vdd vdd sg13_hv_pmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
xmp4 p4 a vdd vdd sg13_hv_pmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
xmp5 a vbpc p3 vdd sg13_hv_pmos w=24u l=1u ng=2 as=7.2p ad=7.2p ps=48.6u pd=48.6u
xmp6 out vbpc p4 vdd sg13_hv_pmos w=24u l=1u ng=2 as=7.2p ad=7.2p ps=48.6u pd=48.6u
xmnc vbpc nb vss vss sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmpcb vbpc vbpc vdd vdd sg13_hv_pmos w=1.5u l=4u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* wire estimates
cwout out vss 5f
cwtail tail vss 5f
.ends ota
