* v2v_reg: 2.0 V read rail, OTA and hv PMOS pass device with a 2-bit trim
.subckt v2v_reg vref v2v trim0 trim1 ib vddd vdd vss

* V2V feeds the word lines, the sense inverters and the load reference's replica, about
* 10 uA in all, and no read current, since the bit-line loads run from VDD. So the loop
* has no read boost, bleed or droop kick.

* error amplifier
xota fbs vref gate ib vdd vss ota

* pass device
* 0.6 mA within 0.3 V at ss -40 C, 2.3 V: Ron*W 9.4 kohm um at Vgs 2.0 V, so 235 ohm. Sized
* for the read current that V2V once carried; the compensation is set for this device.
xmpass v2v gate vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=81u pd=81u

* output capacitor, about 50 pF
* hv gate oxide near 4.6 fF/um^2 in inversion
xmcout vss v2v vss vss sg13_hv_nmos w=2400u l=5u ng=240 as=720p ad=720p ps=4900u pd=4900u

* feedback divider
* Top diode in its own p-well with the body on its source, so both diodes have Vgs = VREF.
* 2 uA at Vgs 1.0 V (tt 25 C) needs W/L = 1/4
xmtop v2v v2v fb fb sg13_hv_nmos w=5u l=20u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmbot fb fb vss vss sg13_hv_nmos w=3u l=20u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* trim segments
* Code 00 matches the top diode; trim1 removes two units and trim0 adds one, about 2 % a unit.
xmtrim1 fb fb st1 vss sg13_hv_nmos w=2u l=20u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtrim0 fb fb st0 vss sg13_hv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinvt trim1b trim1 vddd vss sg13g2_inv_1
xmst1 st1 trim1b vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmst0 st0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* compensation
* Rz and Cz put a zero under the crossover.
xrza gate za vss rppd w=1u l=162u b=0
xrzb za zb vss rhigh w=1u l=280u b=0
xcz zb vdd cap_cmim w=75.3u l=75.3u

* start-up pull-down
* A copy of the bottom diode at a fifth of its width against a 0.125 uA source, so det
* rises while V2V is below about 1.7 V. It then pulls Cz, and so the pass gate, down with
* 5 uA, since the idle OTA would take tens of microseconds to slew Cz.
xmdn pr ib vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdp pr pr vdd vdd sg13_hv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdq det pr vdd vdd sg13_hv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdd det fb vss vss sg13_hv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsu1 zb det su vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsu2 su ib vss vss sg13_hv_nmos w=40u l=4u ng=4 as=12p ad=12p ps=81u pd=81u

* wire estimates
* rwfb also serves as the break point of the loop probe in the loops testbench. It carries
* no current, and 1 kohm keeps the node from being stiff in the whole-macro transients.
rwfb fb fbs 1k
cwfb fbs vss 10f
cwgate gate vss 20f
cwv2v v2v vss 100f
.ends v2v_reg
