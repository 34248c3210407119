* read_timer: strobe of the output latches, a fixed delay after RD, on VDDD
.subckt read_timer read pcg strobe vddd vss

* read timer, strobe delay
* The capacitor charges through the resistor and is emptied by pcg within a few ns of RD
* falling, so every read starts its timer from zero. The delay is about 0.73 RC.
xtdrive tdrive read vddd vss sg13g2_buf_1
* 129 kohm x 1.4 pF: strobe about 1.5 times later than with the 0.95 pF of the first
* release, because the 0.5 uA sense inverter needs that long to resolve a link 3 % from its
* flip at fast and fs, 85 C
xrdelay tdrive tdelay vss rppd w=0.5u l=20u b=11
xcdelay tdelay vss cap_cmim w=30.6u l=30.6u
xmdelay tdelay pcg vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate1 lateb tdelay vddd vss sg13g2_inv_1
xlate2 late lateb vddd vss sg13g2_inv_1

* read timer, strobe width
* 33 kohm x 0.38 pF: 10 ns wide at typical, 12 ns at ss
* Emptied by lateb rather than pcg, so endb can only rise once late has fallen. With pcg
* this capacitor emptied first as RD fell and the latches reopened for about 1 ns.
xrwidth late twidth vss rppd w=0.5u l=10u b=5
xcwidth twidth vss cap_cmim w=16u l=16u
xmwidth twidth lateb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xend1 endb twidth vddd vss sg13g2_inv_1
xstrobe strobe late endb vddd vss sg13g2_and2_2

* wire estimates
cwstrobe strobe vss 15f

.ends read_timer
