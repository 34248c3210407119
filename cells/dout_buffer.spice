* dout_buffer: bit-line loads, precharge, sense inverters and output stages, eight columns
.subckt dout_buffer bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7
+ pcg lds ldw hold pbias v2v vdd vddd vss

* The load mirrors run from VDD, so V2V carries no read current. With the loads on V2V a
* full-row read stepped the rail by 0.5 to 0.8 mA and it fell to 1.6 V at the start of
* every read. Their gates follow VDD through the decoupling in bl_bias, and the switch
* gates swing to VDD.

* lds to VDD
* Source-driven input pair with NOR drive, as in the row driver. hold sets ldsh low, so the
* loads stay off until VDDD is up.
xinv_lds lds_b lds vddd vss sg13g2_inv_1
xnorl_lds lds_lo lds lds_hi vddd vss sg13g2_nor2_1
xnorh_lds lds_hi lds_b lds_lo vddd vss sg13g2_nor2_1
xmi_lds ldshb vddd lds_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_lds ldsh vddd lds_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_lds ldshb ldsh vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_lds ldsh ldshb vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_lds ldsh hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* strong switch gates
* eight 16 um switch gates, about 0.3 pF. They rise in under 2 ns at ss 2.3 V, and fall
* through a weak pull-down in about 10 ns, because a fast turn-on emptied each mirror
* drain, held at VDD while off, into its bit line and drove 110 uA through an intact link.
xmgs1p gs ldshb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgs1n gs ldshb vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgs2p gsb gs vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmgs2n gsb gs vss vss sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
cwgsb gsb vss 40f

* precharge start, as the strong switches begin to turn off
* pcg rises as RD falls, at the same time as lds falls, but gsb rises only after the lds
* shifter and gs have switched. A precharge that started at once pulled the blown bit lines
* down from VDD while gsb hung on its weak pull-down, and their gate-drain charge took gsb
* 0.6 V below VSS (4.19 V across xmgs2p at fast, 3.6 V). A precharge that waited for gsb
* itself left the blown bit lines floating while the switches gave up their channel charge,
* and they rose 0.13 V above VDD. The precharge now starts from gsr, a copy of gsb's driver
* that carries no switch gates, so it rises as gsb starts to rise, with xmgs2p already on.
* It ends with pcg at once, so a read starts as before.
* half the width of xmgs2p, so gsr crosses the inverter below while gsb is under about 0.2 V
xmgrp gsr gs vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* as xmgs2n, the weak pull-down
xmgrn gsr gs vss vss sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* about 10 fF (1.5 fF/um2), holds gsr within about 0.1 V of the rails when gs's edges kick it
xcgsr gsr vss cap_cmim w=2.6u l=2.6u
* hv inverter on VDDD; its gate swings to VDD, so the NMOS is drawn at the rated length
xmgdn gsd gsr vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmgdp gsd gsr vddd vddd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_pcg pcg_b pcg vddd vss sg13g2_inv_1
xnor_pcg pcgn pcg_b gsd vddd vss sg13g2_nor2_1
* eight 5 um precharge gates, about 0.1 pF, from a buf_1: a faster gate edge lifts the bit
* lines, and at the start of a read pushes a floating bit line below VSS
xbuf_pcg pcgd pcgn vddd vss sg13g2_buf_1

* ldw to VDD
xinv_ldw ldw_b ldw vddd vss sg13g2_inv_1
xnorl_ldw ldw_lo ldw ldw_hi vddd vss sg13g2_nor2_1
xnorh_ldw ldw_hi ldw_b ldw_lo vddd vss sg13g2_nor2_1
xmi_ldw ldwhb vddd ldw_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_ldw ldwh vddd ldw_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_ldw ldwhb ldwh vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_ldw ldwh ldwhb vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_ldw ldwh hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* weak switch gates
xmgw1p gw ldwhb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgw1n gw ldwhb vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgw2p gwb gw vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmgw2n gwb gw vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
cwgwb gwb vss 40f

* column 0
* strong load, 15 units of the bl_bias reference, 65 uA
* 15 units and not 16, because with the loads on VDD an intact link peaked near the 90 uA
* of read_current_mismatch at fast, -40 C.
* The switch sits on the drain side, where it shields pbias from the bit-line swing, and
* keeps the current density of the reference switch, so the mirror sees the reference's
* drain voltage at the flip.
xmps0 ms0 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss0 bl0 gsb ms0 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
* weak load, 5 units
xmpw0 mw0 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw0 bl0 gwb mw0 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
* precharge, holds 68 uA under 0.15 V at 1.08 V, ss -40 C (Ron*W 10 kohm um at L 0.6)
* A blown bit line rises to VDD, so the device is drawn at the rated length.
xmpc0 bl0 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
* sense inverter on V2V, 0.5 uA at its 0.8 V trip (tt 25 C), copied in bl_bias as the replica
xmsn0 s0 bl0 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp0 s0 bl0 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* output stage on VDDD, hv input since s reaches V2V
xmon0 x0 s0 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop0 x0 s0 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf0 d0 x0 vddd vss sg13g2_buf_1
cws0 s0 vss 5f
cwd0 d0 vss 10f

* column 1
xmps1 ms1 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss1 bl1 gsb ms1 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw1 mw1 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw1 bl1 gwb mw1 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc1 bl1 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsn1 s1 bl1 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp1 s1 bl1 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon1 x1 s1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop1 x1 s1 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf1 d1 x1 vddd vss sg13g2_buf_1
cws1 s1 vss 5f
cwd1 d1 vss 10f

* column 2
xmps2 ms2 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss2 bl2 gsb ms2 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw2 mw2 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw2 bl2 gwb mw2 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc2 bl2 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsn2 s2 bl2 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp2 s2 bl2 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon2 x2 s2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop2 x2 s2 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf2 d2 x2 vddd vss sg13g2_buf_1
cws2 s2 vss 5f
cwd2 d2 vss 10f

* column 3
xmps3 ms3 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss3 bl3 gsb ms3 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw3 mw3 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw3 bl3 gwb mw3 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc3 bl3 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsn3 s3 bl3 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp3 s3 bl3 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon3 x3 s3 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop3 x3 s3 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf3 d3 x3 vddd vss sg13g2_buf_1
cws3 s3 vss 5f
cwd3 d3 vss 10f

* column 4
xmps4 ms4 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss4 bl4 gsb ms4 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw4 mw4 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw4 bl4 gwb mw4 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc4 bl4 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsn4 s4 bl4 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp4 s4 bl4 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon4 x4 s4 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop4 x4 s4 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf4 d4 x4 vddd vss sg13g2_buf_1
cws4 s4 vss 5f
cwd4 d4 vss 10f

* column 5
xmps5 ms5 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss5 bl5 gsb ms5 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw5 mw5 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw5 bl5 gwb mw5 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc5 bl5 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsn5 s5 bl5 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp5 s5 bl5 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon5 x5 s5 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop5 x5 s5 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf5 d5 x5 vddd vss sg13g2_buf_1
cws5 s5 vss 5f
cwd5 d5 vss 10f

* column 6
xmps6 ms6 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss6 bl6 gsb ms6 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw6 mw6 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw6 bl6 gwb mw6 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc6 bl6 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsn6 s6 bl6 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp6 s6 bl6 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon6 x6 s6 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop6 x6 s6 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf6 d6 x6 vddd vss sg13g2_buf_1
cws6 s6 vss 5f
cwd6 d6 vss 10f

* column 7
xmps7 ms7 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=15 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss7 bl7 gsb ms7 vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw7 mw7 pbias vdd vdd sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw7 bl7 gwb mw7 vdd sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc7 bl7 pcgd vss vss sg13_hv_nmos w=5u l=0.6u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmsn7 s7 bl7 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp7 s7 bl7 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon7 x7 s7 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop7 x7 s7 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf7 d7 x7 vddd vss sg13g2_buf_1
cws7 s7 vss 5f
cwd7 d7 vss 10f
.ends dout_buffer
