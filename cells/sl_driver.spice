* sl_driver: SL gate drivers of the four rows, with their level shifters and hold
.subckt sl_driver slsel0 slsel1 slsel2 slsel3 prog hold
+ slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 vdd vddd vss

* hold inverter
xmhp holdb hold vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmhn holdb hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* program mode shifter, shared by the four SL pull-downs
xinv_prog prog_b prog vddd vss sg13g2_inv_1
xnorl_prog prog_lo prog prog_hi vddd vss sg13g2_nor2_1
xnorh_prog prog_hi prog_b prog_lo vddd vss sg13g2_nor2_1
* Source-driven input pair: the gates sit on VDDD and logic drives the sources. A gate
* edge pulled the released output node 0.5 V below VSS, past the PMOS gate rating.
* The NOR pair releases one side only after the other side's source is low. Released
* first, the low side's rise lifted the high side 0.1 V above VDD.
* 14 uA/um at VDDD = 1.08 V, ss -40 C: 57 uA against about 20 uA of the load at 3.6 V
xmi_prog proghb vddd prog_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_prog progh vddd prog_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* cross-coupled load kept weak so the 1.08 V input pair wins at 3.6 V
xmp_prog proghb progh vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_prog progh proghb vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* hold sets the shifter low, so it leaves hold in the safe state
xmr_prog progh hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* row 0, SL PMOS gate
* The SL PMOS turns on only once slnd is low, and the SL NMOS only once slpb is high,
* so the output stage never conducts from VDD to VSS.
xinv_sl0 slsel0_b slsel0 vddd vss sg13g2_inv_1
xnorl_sl0 slsel0_lo slsel0 slsel0_hi vddd vss sg13g2_nor2_1
xnorh_sl0 slsel0_hi slsel0_b slsel0_lo vddd vss sg13g2_nor2_1
xmi_sl0 slhb0 vddd slsel0_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_sl0 slh0 vddd slsel0_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_sl0 slhb0 slh0 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_sl0 slh0 slhb0 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_sl0 slh0 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 0.7 pF of SL PMOS gate: off in 4 ns at ss 3.13 V
xmsp0 slpb0 slh0 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsph0 slpb0 holdb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmspi0 slpb0 slndb0 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn0 slpb0 slh0 slpn0 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsnh0 slpn0 holdb slpm0 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsni0 slpm0 slndb0 vss vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* interlock inverters skewed to trip near the far rail
xmbp0 slpbb0 slpb0 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbn0 slpbb0 slpb0 vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* row 0, SL NMOS gate
xmdpi0 slnu0 slpbb0 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdp0 slnd0 progh slnu0 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdph0 slnd0 holdb slnu0 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdn0 slnd0 progh sldn0 vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdnh0 sldn0 holdb vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnbp0 slndb0 slnd0 vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnbn0 slndb0 slnd0 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* row 1, SL PMOS gate
xinv_sl1 slsel1_b slsel1 vddd vss sg13g2_inv_1
xnorl_sl1 slsel1_lo slsel1 slsel1_hi vddd vss sg13g2_nor2_1
xnorh_sl1 slsel1_hi slsel1_b slsel1_lo vddd vss sg13g2_nor2_1
xmi_sl1 slhb1 vddd slsel1_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_sl1 slh1 vddd slsel1_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_sl1 slhb1 slh1 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_sl1 slh1 slhb1 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_sl1 slh1 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp1 slpb1 slh1 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsph1 slpb1 holdb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmspi1 slpb1 slndb1 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn1 slpb1 slh1 slpn1 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsnh1 slpn1 holdb slpm1 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsni1 slpm1 slndb1 vss vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbp1 slpbb1 slpb1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbn1 slpbb1 slpb1 vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* row 1, SL NMOS gate
xmdpi1 slnu1 slpbb1 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdp1 slnd1 progh slnu1 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdph1 slnd1 holdb slnu1 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdn1 slnd1 progh sldn1 vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdnh1 sldn1 holdb vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnbp1 slndb1 slnd1 vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnbn1 slndb1 slnd1 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* row 2, SL PMOS gate
xinv_sl2 slsel2_b slsel2 vddd vss sg13g2_inv_1
xnorl_sl2 slsel2_lo slsel2 slsel2_hi vddd vss sg13g2_nor2_1
xnorh_sl2 slsel2_hi slsel2_b slsel2_lo vddd vss sg13g2_nor2_1
xmi_sl2 slhb2 vddd slsel2_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_sl2 slh2 vddd slsel2_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_sl2 slhb2 slh2 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_sl2 slh2 slhb2 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_sl2 slh2 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp2 slpb2 slh2 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsph2 slpb2 holdb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmspi2 slpb2 slndb2 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn2 slpb2 slh2 slpn2 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsnh2 slpn2 holdb slpm2 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsni2 slpm2 slndb2 vss vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbp2 slpbb2 slpb2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbn2 slpbb2 slpb2 vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* row 2, SL NMOS gate
xmdpi2 slnu2 slpbb2 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdp2 slnd2 progh slnu2 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdph2 slnd2 holdb slnu2 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdn2 slnd2 progh sldn2 vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdnh2 sldn2 holdb vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnbp2 slndb2 slnd2 vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnbn2 slndb2 slnd2 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* row 3, SL PMOS gate
xinv_sl3 slsel3_b slsel3 vddd vss sg13g2_inv_1
xnorl_sl3 slsel3_lo slsel3 slsel3_hi vddd vss sg13g2_nor2_1
xnorh_sl3 slsel3_hi slsel3_b slsel3_lo vddd vss sg13g2_nor2_1
xmi_sl3 slhb3 vddd slsel3_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_sl3 slh3 vddd slsel3_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_sl3 slhb3 slh3 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_sl3 slh3 slhb3 vdd vdd sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_sl3 slh3 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsp3 slpb3 slh3 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsph3 slpb3 holdb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmspi3 slpb3 slndb3 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsn3 slpb3 slh3 slpn3 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsnh3 slpn3 holdb slpm3 vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsni3 slpm3 slndb3 vss vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbp3 slpbb3 slpb3 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbn3 slpbb3 slpb3 vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* row 3, SL NMOS gate
xmdpi3 slnu3 slpbb3 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdp3 slnd3 progh slnu3 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdph3 slnd3 holdb slnu3 vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmdn3 slnd3 progh sldn3 vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdnh3 sldn3 holdb vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnbp3 slndb3 slnd3 vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnbn3 slndb3 slnd3 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire estimates
cwslpb0 slpb0 vss 30f
cwslnd0 slnd0 vss 30f
cwslpb1 slpb1 vss 30f
cwslnd1 slnd1 vss 30f
cwslpb2 slpb2 vss 30f
cwslnd2 slnd2 vss 30f
cwslpb3 slpb3 vss 30f
cwslnd3 slnd3 vss 30f
cwprog progh vss 20f
cwhold holdb vss 20f
.ends sl_driver
