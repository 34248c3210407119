* bias: self-biased 1 uA reference with start-up, two outputs from vdd
.subckt bias ib_reg ib_blb vdd vss

* core, 0.25 uA a branch in weak inversion
* I = n VT ln(8) / R, so R near 280 kohm (rhigh, 1.36 kohm/sq)
xmn1 ng ng vss vss sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn2 pg ng nr vss sg13_hv_nmos w=32u l=4u ng=4 as=9.6p ad=9.6p ps=64.6u pd=64.6u
xr nr vss vss rhigh w=1u l=200u b=0
xmp1 ng pg vdd vdd sg13_hv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp2 pg pg vdd vdd sg13_hv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* outputs, four times the branch current
xmo1 ib_reg pg vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xmo2 ib_blb pg vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* start-up
* The pull-up is one long hv PMOS with its gate on ng, so it is strongest while the
* core is off and draws about 0.3 uA once the core runs.
xms1 pg su vss vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2 su ng vdd vdd sg13_hv_pmos w=0.5u l=100u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms3 su ng vss vss sg13_hv_nmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* wire estimates
cwng ng vss 10f
cwpg pg vss 10f
.ends bias
