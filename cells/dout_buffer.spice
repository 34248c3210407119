* dout_buffer: bit-line loads, precharge, sense inverters and output stages, eight columns
.subckt dout_buffer bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7
+ pcg lds ldw hold pbias v2v vddd vss

* hold on V2V
* hold swings to VDD, so both devices are drawn at the rated length.
xmhp holdb hold v2v v2v sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmhn holdb hold vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* lds to V2V
* The pull-downs see 1.08 V at ss -40 C, so the cross-coupled pair is kept weak.
xinv_lds ldsb lds vddd vss sg13g2_inv_1
xmlds1 lds_ob lds vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlds2 lds_o ldsb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlds3 lds_ob lds_o v2v v2v sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlds4 lds_o lds_ob v2v v2v sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* lds switch gate, low only while lds is high and hold is low
xmlds5 gsb lds_o v2v v2v sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlds6 gsb holdb v2v v2v sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlds7 gsb lds_o lds_n vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmlds8 lds_n holdb vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
cwgsb gsb vss 40f

* ldw to V2V
* The pull-downs see 1.08 V at ss -40 C, so the cross-coupled pair is kept weak.
xinv_ldw ldwb ldw vddd vss sg13g2_inv_1
xmldw1 ldw_ob ldw vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmldw2 ldw_o ldwb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmldw3 ldw_ob ldw_o v2v v2v sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmldw4 ldw_o ldw_ob v2v v2v sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ldw switch gate, low only while ldw is high and hold is low
xmldw5 gwb ldw_o v2v v2v sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmldw6 gwb holdb v2v v2v sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmldw7 gwb ldw_o ldw_n vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmldw8 ldw_n holdb vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
cwgwb gwb vss 40f

* column 0
* strong load, 16 units of the bl_bias reference, 69 uA
* The switch sits on the drain side, where it shields pbias from the bit-line swing, and
* keeps the current density of the reference switch, so the mirror sees the reference's
* drain voltage at the flip.
xmps0 ms0 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss0 bl0 gsb ms0 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
* weak load, 5 units
xmpw0 mw0 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw0 bl0 gwb mw0 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
* precharge, holds 68 uA under 0.15 V at 1.08 V, ss -40 C (Ron*W 8.5 kohm um)
xmpc0 bl0 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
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
xmps1 ms1 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss1 bl1 gsb ms1 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw1 mw1 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw1 bl1 gwb mw1 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc1 bl1 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn1 s1 bl1 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp1 s1 bl1 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon1 x1 s1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop1 x1 s1 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf1 d1 x1 vddd vss sg13g2_buf_1
cws1 s1 vss 5f
cwd1 d1 vss 10f

* column 2
xmps2 ms2 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss2 bl2 gsb ms2 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw2 mw2 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw2 bl2 gwb mw2 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc2 bl2 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn2 s2 bl2 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp2 s2 bl2 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon2 x2 s2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop2 x2 s2 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf2 d2 x2 vddd vss sg13g2_buf_1
cws2 s2 vss 5f
cwd2 d2 vss 10f

* column 3
xmps3 ms3 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss3 bl3 gsb ms3 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw3 mw3 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw3 bl3 gwb mw3 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc3 bl3 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn3 s3 bl3 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp3 s3 bl3 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon3 x3 s3 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop3 x3 s3 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf3 d3 x3 vddd vss sg13g2_buf_1
cws3 s3 vss 5f
cwd3 d3 vss 10f

* column 4
xmps4 ms4 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss4 bl4 gsb ms4 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw4 mw4 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw4 bl4 gwb mw4 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc4 bl4 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn4 s4 bl4 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp4 s4 bl4 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon4 x4 s4 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop4 x4 s4 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf4 d4 x4 vddd vss sg13g2_buf_1
cws4 s4 vss 5f
cwd4 d4 vss 10f

* column 5
xmps5 ms5 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss5 bl5 gsb ms5 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw5 mw5 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw5 bl5 gwb mw5 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc5 bl5 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn5 s5 bl5 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp5 s5 bl5 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon5 x5 s5 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop5 x5 s5 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf5 d5 x5 vddd vss sg13g2_buf_1
cws5 s5 vss 5f
cwd5 d5 vss 10f

* column 6
xmps6 ms6 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss6 bl6 gsb ms6 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw6 mw6 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw6 bl6 gwb mw6 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc6 bl6 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn6 s6 bl6 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp6 s6 bl6 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon6 x6 s6 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop6 x6 s6 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf6 d6 x6 vddd vss sg13g2_buf_1
cws6 s6 vss 5f
cwd6 d6 vss 10f

* column 7
xmps7 ms7 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=16 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmss7 bl7 gsb ms7 v2v sg13_hv_pmos w=16u l=0.5u ng=4 as=2.4p ad=2.4p ps=19.6u pd=19.6u
xmpw7 mw7 pbias v2v v2v sg13_hv_pmos w=0.9u l=0.5u m=5 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmsw7 bl7 gwb mw7 v2v sg13_hv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmpc7 bl7 pcg vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn7 s7 bl7 vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp7 s7 bl7 v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon7 x7 s7 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop7 x7 s7 vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbuf7 d7 x7 vddd vss sg13g2_buf_1
cws7 s7 vss 5f
cwd7 d7 vss 10f
.ends dout_buffer
