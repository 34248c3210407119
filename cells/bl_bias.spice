* bl_bias: bit-line load reference, I_ref = V_T / R_ref mirrored from VDD
.subckt bl_bias pbias ib v2v vdd vss

* replica sense inverter, input tied to output
* Same devices as the column sense inverter in dout_buffer, so vt is its trip point.
xmn_rep vt vt vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp_rep vt vt v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* loop amplifier
* out rises with inp, so pbias rises and I_ref falls when vr is above vt.
xota sense vt pbias ib vdd vss ota

* start-up pull-down
* The idle OTA slews the decoupled pbias at about 0.025 V/us, and VDD drags pbias up with it
* at power-up. Whenever vr sits more than about 0.15 V under vt, det rises and pulls pbias
* down directly. The detector is 16 times the replica NMOS at the same gate voltage, so once
* the loop has settled it holds det low against the 0.15 uA pull-up at every corner.
xmdet det sense vss vss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpup det vss v2v v2v sg13_hv_pmos w=0.3u l=60u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmsu pbias det vss vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reference unit
* 4.3 uA at gm/ID 5, L 0.5 (tt 25 C, 4.8 uA/um), the unit of the dout_buffer loads
xmp_ref mref pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u as=0.27p ad=0.27p ps=2.4u pd=2.4u
* one unit of the load switch, held on, so the unit sees the drain voltage of a load at the flip
xmsw_ref vr vss mref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* R_ref, 184 kohm of rppd in four segments
xrref1 vr rr1 vss rppd w=0.5u l=90u
xrref2 rr1 rr2 vss rppd w=0.5u l=90u
xrref3 rr2 rr3 vss rppd w=0.5u l=90u
xrref4 rr3 vss vss rppd w=0.5u l=90u

* pbias decoupling to VDD, 20 pF of hv PMOS gate in inversion
* It holds pbias against the charge that the load mirrors' drains couple in at the start of a
* read, as they fall from VDD to the bit-line level, which the idle OTA would take
* microseconds to return, and lets the loads follow VDD. With 10 pF the kick was 7 mV at
* 3.6 V, 3.5 % of the load current.
xmcdec vdd pbias vdd vdd sg13_hv_pmos w=20u l=10u m=22 as=6p ad=6p ps=40.6u pd=40.6u

* wire estimates
* rwsense is also where the loop probe opens the loop. It carries no current, and 1 kohm
* keeps the node from being stiff in the whole-macro transients.
rwsense vr sense 1k
cwvr vr vss 10f
cwpbias pbias vss 50f
.ends bl_bias
