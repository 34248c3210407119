* pd_driver: program-gate drivers with level shifters and hold
.subckt pd_driver pdsel0 pdsel1 pdsel2 pdsel3 pdsel4 pdsel5 pdsel6 pdsel7 hold
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vdd vddd vss

* column 0
xinv_pd0 pdsel0_b pdsel0 vddd vss sg13g2_inv_1
xnorl_pd0 pdsel0_lo pdsel0 pdsel0_hi vddd vss sg13g2_nor2_1
xnorh_pd0 pdsel0_hi pdsel0_b pdsel0_lo vddd vss sg13g2_nor2_1
* Source-driven input pair: the gates sit on VDDD and logic drives the sources. A gate
* edge pulled the released output node 0.5 V below VSS, past the PMOS gate rating.
* The NOR pair releases one side only after the other side's source is low. Released
* first, the low side's rise lifted the high side 0.1 V above VDD.
* 14 uA/um at VDDD = 1.08 V, ss -40 C: 57 uA against about 20 uA of the load at 3.6 V
xmi_pd0 pdhb0 vddd pdsel0_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd0 pdh0 vddd pdsel0_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* cross-coupled load kept weak so the 1.08 V input pair wins at 3.6 V
xmp_pd0 pdhb0 pdh0 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd0 pdh0 pdhb0 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* hold sets the shifter low, so it leaves hold in the safe state
xmr_pd0 pdh0 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* four MN1 gates, about 1 pF: PD at 90 % of VDD 6 ns after PGM at ss -40 C, 3.13 V
xmop0 pdp0 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb0 pd0 pdhb0 pdp0 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon0 pd0 pdhb0 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh0 pd0 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column 1
xinv_pd1 pdsel1_b pdsel1 vddd vss sg13g2_inv_1
xnorl_pd1 pdsel1_lo pdsel1 pdsel1_hi vddd vss sg13g2_nor2_1
xnorh_pd1 pdsel1_hi pdsel1_b pdsel1_lo vddd vss sg13g2_nor2_1
xmi_pd1 pdhb1 vddd pdsel1_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd1 pdh1 vddd pdsel1_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_pd1 pdhb1 pdh1 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd1 pdh1 pdhb1 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_pd1 pdh1 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop1 pdp1 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb1 pd1 pdhb1 pdp1 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon1 pd1 pdhb1 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh1 pd1 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column 2
xinv_pd2 pdsel2_b pdsel2 vddd vss sg13g2_inv_1
xnorl_pd2 pdsel2_lo pdsel2 pdsel2_hi vddd vss sg13g2_nor2_1
xnorh_pd2 pdsel2_hi pdsel2_b pdsel2_lo vddd vss sg13g2_nor2_1
xmi_pd2 pdhb2 vddd pdsel2_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd2 pdh2 vddd pdsel2_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_pd2 pdhb2 pdh2 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd2 pdh2 pdhb2 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_pd2 pdh2 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop2 pdp2 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb2 pd2 pdhb2 pdp2 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon2 pd2 pdhb2 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh2 pd2 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column 3
xinv_pd3 pdsel3_b pdsel3 vddd vss sg13g2_inv_1
xnorl_pd3 pdsel3_lo pdsel3 pdsel3_hi vddd vss sg13g2_nor2_1
xnorh_pd3 pdsel3_hi pdsel3_b pdsel3_lo vddd vss sg13g2_nor2_1
xmi_pd3 pdhb3 vddd pdsel3_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd3 pdh3 vddd pdsel3_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_pd3 pdhb3 pdh3 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd3 pdh3 pdhb3 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_pd3 pdh3 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop3 pdp3 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb3 pd3 pdhb3 pdp3 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon3 pd3 pdhb3 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh3 pd3 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column 4
xinv_pd4 pdsel4_b pdsel4 vddd vss sg13g2_inv_1
xnorl_pd4 pdsel4_lo pdsel4 pdsel4_hi vddd vss sg13g2_nor2_1
xnorh_pd4 pdsel4_hi pdsel4_b pdsel4_lo vddd vss sg13g2_nor2_1
xmi_pd4 pdhb4 vddd pdsel4_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd4 pdh4 vddd pdsel4_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_pd4 pdhb4 pdh4 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd4 pdh4 pdhb4 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_pd4 pdh4 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop4 pdp4 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb4 pd4 pdhb4 pdp4 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon4 pd4 pdhb4 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh4 pd4 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column 5
xinv_pd5 pdsel5_b pdsel5 vddd vss sg13g2_inv_1
xnorl_pd5 pdsel5_lo pdsel5 pdsel5_hi vddd vss sg13g2_nor2_1
xnorh_pd5 pdsel5_hi pdsel5_b pdsel5_lo vddd vss sg13g2_nor2_1
xmi_pd5 pdhb5 vddd pdsel5_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd5 pdh5 vddd pdsel5_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_pd5 pdhb5 pdh5 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd5 pdh5 pdhb5 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_pd5 pdh5 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop5 pdp5 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb5 pd5 pdhb5 pdp5 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon5 pd5 pdhb5 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh5 pd5 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column 6
xinv_pd6 pdsel6_b pdsel6 vddd vss sg13g2_inv_1
xnorl_pd6 pdsel6_lo pdsel6 pdsel6_hi vddd vss sg13g2_nor2_1
xnorh_pd6 pdsel6_hi pdsel6_b pdsel6_lo vddd vss sg13g2_nor2_1
xmi_pd6 pdhb6 vddd pdsel6_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd6 pdh6 vddd pdsel6_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_pd6 pdhb6 pdh6 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd6 pdh6 pdhb6 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_pd6 pdh6 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop6 pdp6 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb6 pd6 pdhb6 pdp6 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon6 pd6 pdhb6 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh6 pd6 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column 7
xinv_pd7 pdsel7_b pdsel7 vddd vss sg13g2_inv_1
xnorl_pd7 pdsel7_lo pdsel7 pdsel7_hi vddd vss sg13g2_nor2_1
xnorh_pd7 pdsel7_hi pdsel7_b pdsel7_lo vddd vss sg13g2_nor2_1
xmi_pd7 pdhb7 vddd pdsel7_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_pd7 pdh7 vddd pdsel7_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_pd7 pdhb7 pdh7 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_pd7 pdh7 pdhb7 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_pd7 pdh7 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop7 pdp7 hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmopb7 pd7 pdhb7 pdp7 vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmon7 pd7 pdhb7 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmonh7 pd7 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends pd_driver
