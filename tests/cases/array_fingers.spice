* fuse_array, small extraction with drawn fingers for the merge tests
.subckt fuse_array slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd vss vssa
X0 n_0_0 pd0 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X1 bl3 rwl2 n_2_3 vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.6u
+ pre_layout=0
X100 vssa pd0 n_0_0 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X101 n_0_0 pd0 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X102 vssa pd0 n_0_0 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X103 n_0_0 pd0 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X104 vssa pd0 n_0_0 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X105 n_0_0 pd0 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X106 vssa pd0 n_0_0 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X107 n_0_0 pd0 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X108 vssa pd0 n_0_0 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X109 vssa pd5 n_3_5 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X110 n_3_5 pd5 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X111 vssa pd5 n_3_5 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X112 n_3_5 pd5 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X113 vssa pd5 n_3_5 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X114 n_3_5 pd5 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X115 vssa pd5 n_3_5 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X116 n_3_5 pd5 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X117 vssa pd5 n_3_5 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X118 n_3_5 pd5 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X119 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X120 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X121 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X122 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X123 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X124 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X125 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X126 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X127 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X128 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X129 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X130 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X131 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X132 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X133 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X134 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X135 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X136 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X137 sl_1 slpb1 vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X138 sl_0 slnd0 vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X139 vss slnd0 sl_0 vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X140 sl_0 slnd0 vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X141 vss slnd0 sl_0 vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X142 bl3 rwl2 n_2_3 vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X143 sl_0 vdd vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=20u pre_layout=0
X10 sl_0 n_0_0 vss rsil l=5u w=0.5u
X11 n_0_1 sl_0 vss rsil l=5u w=0.5u
X12 sl_0 n_0_2 vss rsil l=5u w=0.5u
X13 n_0_3 sl_0 vss rsil l=5u w=0.5u
X14 sl_0 n_0_4 vss rsil l=5u w=0.5u
X15 n_0_5 sl_0 vss rsil l=5u w=0.5u
X16 sl_0 n_0_6 vss rsil l=5u w=0.5u
X17 n_0_7 sl_0 vss rsil l=5u w=0.5u
X18 n_1_0 sl_1 vss rsil l=5u w=0.5u
X19 sl_1 n_1_1 vss rsil l=5u w=0.5u
X20 n_1_2 sl_1 vss rsil l=5u w=0.5u
X21 sl_1 n_1_3 vss rsil l=5u w=0.5u
X22 n_1_4 sl_1 vss rsil l=5u w=0.5u
X23 sl_1 n_1_5 vss rsil l=5u w=0.5u
X24 n_1_6 sl_1 vss rsil l=5u w=0.5u
X25 sl_1 n_1_7 vss rsil l=5u w=0.5u
X2 vdd slpb1 sl_1 vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X26 sl_2 n_2_0 vss rsil l=5u w=0.5u
X27 n_2_1 sl_2 vss rsil l=5u w=0.5u
X28 sl_2 n_2_2 vss rsil l=5u w=0.5u
X29 n_2_3 sl_2 vss rsil l=5u w=0.5u
X30 sl_2 n_2_4 vss rsil l=5u w=0.5u
X31 n_2_5 sl_2 vss rsil l=5u w=0.5u
X32 sl_2 n_2_6 vss rsil l=5u w=0.5u
X33 n_2_7 sl_2 vss rsil l=5u w=0.5u
X34 n_3_0 sl_3 vss rsil l=5u w=0.5u
X35 sl_3 n_3_1 vss rsil l=5u w=0.5u
X36 n_3_2 sl_3 vss rsil l=5u w=0.5u
X37 sl_3 n_3_3 vss rsil l=5u w=0.5u
X38 n_3_4 sl_3 vss rsil l=5u w=0.5u
X39 sl_3 n_3_5 vss rsil l=5u w=0.5u
X40 n_3_6 sl_3 vss rsil l=5u w=0.5u
X41 sl_3 n_3_7 vss rsil l=5u w=0.5u
Cw0 bl0 n_0_0 2.6317e-16
Cw1 sl_3 vss 1.2e-14
C2 net_392_12 vss 6.4e-16
Rfloat0 net_392_12 0 1e15
.ends fuse_array
