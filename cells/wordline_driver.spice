* wordline_driver: read word lines of the four rows on V2V, with their level shifters
.subckt wordline_driver rwsel0 rwsel1 rwsel2 rwsel3 hold rwl0 rwl1 rwl2 rwl3 v2v vddd vss

* row 0, read word line on V2V
xinv_rw0 rwsel0_b rwsel0 vddd vss sg13g2_inv_1
xnorl_rw0 rwsel0_lo rwsel0 rwsel0_hi vddd vss sg13g2_nor2_1
xnorh_rw0 rwsel0_hi rwsel0_b rwsel0_lo vddd vss sg13g2_nor2_1
xmi_rw0 rwhb0 vddd rwsel0_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_rw0 rwh0 vddd rwsel0_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_rw0 rwhb0 rwh0 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_rw0 rwh0 rwhb0 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_rw0 rwh0 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* eight MN2 gates and wire, 0.16 pF: 1.7 ns edge at ss -40 C, V2V 2.0 V
xmwp0 rwp0 hold v2v v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwpb0 rwl0 rwhb0 rwp0 v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwn0 rwl0 rwhb0 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwnh0 rwl0 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* row 1, read word line on V2V
xinv_rw1 rwsel1_b rwsel1 vddd vss sg13g2_inv_1
xnorl_rw1 rwsel1_lo rwsel1 rwsel1_hi vddd vss sg13g2_nor2_1
xnorh_rw1 rwsel1_hi rwsel1_b rwsel1_lo vddd vss sg13g2_nor2_1
xmi_rw1 rwhb1 vddd rwsel1_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_rw1 rwh1 vddd rwsel1_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_rw1 rwhb1 rwh1 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_rw1 rwh1 rwhb1 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_rw1 rwh1 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmwp1 rwp1 hold v2v v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwpb1 rwl1 rwhb1 rwp1 v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwn1 rwl1 rwhb1 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwnh1 rwl1 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* row 2, read word line on V2V
xinv_rw2 rwsel2_b rwsel2 vddd vss sg13g2_inv_1
xnorl_rw2 rwsel2_lo rwsel2 rwsel2_hi vddd vss sg13g2_nor2_1
xnorh_rw2 rwsel2_hi rwsel2_b rwsel2_lo vddd vss sg13g2_nor2_1
xmi_rw2 rwhb2 vddd rwsel2_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_rw2 rwh2 vddd rwsel2_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_rw2 rwhb2 rwh2 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_rw2 rwh2 rwhb2 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_rw2 rwh2 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmwp2 rwp2 hold v2v v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwpb2 rwl2 rwhb2 rwp2 v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwn2 rwl2 rwhb2 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwnh2 rwl2 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* row 3, read word line on V2V
xinv_rw3 rwsel3_b rwsel3 vddd vss sg13g2_inv_1
xnorl_rw3 rwsel3_lo rwsel3 rwsel3_hi vddd vss sg13g2_nor2_1
xnorh_rw3 rwsel3_hi rwsel3_b rwsel3_lo vddd vss sg13g2_nor2_1
xmi_rw3 rwhb3 vddd rwsel3_lo vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib_rw3 rwh3 vddd rwsel3_hi vss sg13_hv_nmos w=4u l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp_rw3 rwhb3 rwh3 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb_rw3 rwh3 rwhb3 v2v v2v sg13_hv_pmos w=0.5u l=1.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr_rw3 rwh3 hold vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmwp3 rwp3 hold v2v v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwpb3 rwl3 rwhb3 rwp3 v2v sg13_hv_pmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmwn3 rwl3 rwhb3 vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwnh3 rwl3 hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends wordline_driver
