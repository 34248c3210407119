* v2v_reg: 2.0 V read rail, OTA and hv PMOS pass device with a 2-bit trim, read boost, droop kick and bleed
.subckt v2v_reg vref v2v trim0 trim1 rden ib vddd vdd vss reset

* error amplifier
xota fbs vref gate ib boost vdd vss ota

* pass device
* 0.6 mA within 0.3 V at ss -40 C, 2.3 V: Ron*W 9.4 kohm um at Vgs 2.0 V, so 235 ohm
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
* Rz and Cz put a zero under the crossover. The boost shorts Rb, because the boosted OTA
* would otherwise cross above the pole of the pass gate.
xrza gate za vss rppd w=1u l=162u b=0
xrzb za zb vss rhigh w=1u l=280u b=0
xmtgn za boost zb vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmtgp za boostb zb vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xcz zb vdd cap_cmim w=75.3u l=75.3u

* read window
* The hold node charges while rden is high and decays through 1.5 Mohm and 2 pF.
* The boost ends as it crosses half of vddd, about 2 us after rden falls. The bleed
* ends earlier, at the high trip of a skewed inverter, so the boosted loop brings
* the pass gate to its idle level before the OTA drops back to its idle bias.
xinvr rdenb rden vddd vss sg13g2_inv_1
xmhold hold rdenb vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrhold hold vss vss rhigh w=0.5u l=53u b=9
xchold hold vss cap_cmim w=36.5u l=36.5u
xinvh1 holdb hold vddd vss sg13g2_inv_1
xinvh2 window holdb vddd vss sg13g2_inv_1
xmsk1 bleedwb hold vss vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmsk2 bleedwb hold vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xinvh3 bleedw bleedwb vddd vss sg13g2_inv_1

* level shift to vdd
* Strong hv NMOS against weak PMOS, since the inputs reach only 1.08 V at ss -40 C. The
* NMOS drains swing to VDD, so they are drawn at the rated 0.6 um.
* Source-driven pair with NOR drive, as in the row and PD drivers: a gate edge pulled the
* released node 0.36 V below VSS. reset holds the boost off until VDDD is up, because with
* both inputs dead the latch floated at mid-rail and stalled the power-up transient.
xnbl boost_lo window boost_hi vddd vss sg13g2_nor2_1
xnbh boost_hi holdb boost_lo vddd vss sg13g2_nor2_1
xmls1 ls1 vddd boost_lo vss sg13_hv_nmos w=8u l=0.6u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmls2 ls2 vddd boost_hi vss sg13_hv_nmos w=8u l=0.6u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmlp1 ls1 ls2 vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlp2 ls2 ls1 vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlr ls2 reset vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u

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

* droop kick
* During a read, a comparator pulls Cz down with about 120 uA while V2V sits more than
* about 60 mV low. The boosted loop alone needs 300 ns to move Cz the 0.6 to 0.8 V of a
* full-row load. The kick stops as V2V comes back, so a lighter load (a blown row, a
* program-verify read) gets a shorter one and is not over-driven.

* sense divider
* C1 = C2 copy V2V / 2 at once, since fb lags V2V by about 10 ns. The 54 kohm ties the DC
* level to fb. kvref gets the same load, so the tail edge at the start of a read couples
* equally into both inputs.
xcks1 v2v ksense cap_cmim w=16.3u l=16.3u
xcks2 ksense vss cap_cmim w=16.3u l=16.3u
xrks fb ksense vss rhigh w=0.5u l=20u b=0
xckr kvref vss cap_cmim w=23u l=23u
xrkr vref kvref vss rhigh w=0.5u l=20u b=0

* comparator bias
* 0.25 uA always, so ktail sits near its level, and 10 uA more while rden is high
xmkr0 kref ib vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmkr kref ib kon vss sg13_hv_nmos w=80u l=4u ng=8 as=24p ad=24p ps=161u pd=161u
xmkon kon rden vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmkd kref kref vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3p ad=3p ps=21u pd=21u
* 30 uA tail slews the kick node in a few ns
xmkt ktail kref vdd vdd sg13_hv_pmos w=30u l=1u ng=3 as=9p ad=9p ps=61u pd=61u

* comparator
* Wide pair for weak inversion, so the trip stays near 30 mV at ksense over the corners.
* The 2:1 mirror trips it when the ksense side carries two thirds of the tail.
xmka kick ksense ktail ktail sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=81u pd=81u
xmkb kmir kvref ktail ktail sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=81u pd=81u
xmkc kmir kmir vss vss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmks kick kmir vss vss sg13_hv_nmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* kick
* The 6 kohm source resistor sets the current from the kick swing, about 120 uA at slow
* and typical. A mirror from ib gave half of that at slow, where the swing is largest.
* Drain on zb, so drawn at the rated 0.6 um.
xmko zb kick ksrc vss sg13_hv_nmos w=20u l=0.6u ng=2 as=6p ad=6p ps=41u pd=41u
xrko ksrc kgnd vss rppd w=1u l=23u b=0
* The kick is cut outside a read, because at power-up the comparator trips on the low rail
* and the idle OTA then needs tens of microseconds to bring Cz back. Wide for under 200 ohm.
xmkg kgnd rden vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6p ad=6p ps=41u pd=41u

* boost drive
xmbn1 boostb ls2 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbp1 boostb ls2 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbn2 boost boostb vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbp2 boost boostb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* bleed, 50 uA at 2.0 V
xnll bleed_lo bleedw bleed_hi vddd vss sg13g2_nor2_1
xnlh bleed_hi bleedwb bleed_lo vddd vss sg13g2_nor2_1
xmlb1 lb1 vddd bleed_lo vss sg13_hv_nmos w=8u l=0.6u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmlb2 lb2 vddd bleed_hi vss sg13_hv_nmos w=8u l=0.6u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmlq1 lb1 lb2 vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlq2 lb2 lb1 vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlbr lb2 reset vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrbleed v2v bleed vss rppd w=1u l=154u b=0
xmbleed bleed lb2 vss vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* wire estimates
* rwfb also serves as the break point of the loop probe in the loops testbench. It carries
* no current, and 1 kohm keeps the node from being stiff in the whole-macro transients.
rwfb fb fbs 1k
cwfb fbs vss 10f
cwgate gate vss 20f
cwv2v v2v vss 100f
.ends v2v_reg
