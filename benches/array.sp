* array: program current into one link of the extracted fuse array

* supplies
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vlogic vlogic 0 {vddd}
rlogic vlogic vddd 1
* ammeter on the cell source rail, which the macro ties to vss
vrail vssa 0 0

* gate inputs through 1 kohm, about the row and PD drivers' output stages, 1 ns edges
* row 0 and column 0 selected from 100 ns; the other rows held low by their hold NMOS
vslpb0 sslpb0 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rslpb0 sslpb0 slpb0 1k
vslpb sslpb 0 {vdd}
rslpb1 sslpb slpb1 1k
rslpb2 sslpb slpb2 1k
rslpb3 sslpb slpb3 1k
vslnd sslnd 0 0
rslnd0 sslnd slnd0 1k
rslnd1 sslnd slnd1 1k
rslnd2 sslnd slnd2 1k
rslnd3 sslnd slnd3 1k
vrwl srwl 0 0
rrwl0 srwl rwl0 1k
rrwl1 srwl rwl1 1k
rrwl2 srwl rwl2 1k
rrwl3 srwl rwl3 1k
vpd0 spd0 0 pwl(0 0 100n 0 101n {vdd})
rpd0 spd0 pd0 1k
vpd spd 0 0
rpd1 spd pd1 1k
rpd2 spd pd2 1k
rpd3 spd pd3 1k
rpd4 spd pd4 1k
rpd5 spd pd5 1k
rpd6 spd pd6 1k
rpd7 spd pd7 1k

* array
xarray slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 vssa fuse_array

* bit-line precharge NMOS of the output buffer, holding every bit line at 0 V
vpcg spcg 0 {vddd}
rpcg spcg pcg 1k
xmpcg0 bl0 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg1 bl1 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg2 bl2 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg3 bl3 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg4 bl4 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg5 bl5 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg6 bl6 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpcg7 bl7 pcg 0 0 sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.control
save i(vrail) v(xarray.sl_0) v(xarray.n_0_0)
tran 2n 500n 0 2n

* the rail also carries the leakage of the other 31 program NMOS, a few nA
meas tran irail avg i(vrail) from=400n to=500n
let vdrop = v(xarray.sl_0) - v(xarray.n_0_0)
meas tran vlink avg vdrop from=400n to=500n
let i_link_ma = irail * 1e3
let r_link_ohm = vlink / irail
print i_link_ma
print r_link_ohm
.endc

.end
