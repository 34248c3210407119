* vddd_monitor: VDD-domain VDDD detector, hold high below about 0.9 V while VDDD rises after VDD, not after VDDD falls
.subckt vddd_monitor hold vddd vdd vss

* reference branch
* The degenerated pair trips where I_ref R equals the Vgs difference of a 14:1 pair. rhigh makes
* the overdrive of the sense device rise with temperature, which cancels the fall of its threshold.
xmref pref vddd rsrc vss sg13_hv_nmos w=4u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 2.2 Mohm: about 0.15 uA per branch at VDDD = 1.2 V
xrref rsrc vss vss rhigh w=0.5u l=100u b=7
xmdiode pref pref vdd vdd sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* comparison
xmcopy sense pref vdd vdd sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsense sense vddd vss vss sg13_hv_nmos w=0.5u l=18u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* hysteresis, a sixteenth of the reference while hold is high
xmkeep keep pref vdd vdd sg13_hv_pmos w=0.3u l=40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmkeepsw sense senseb keep vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* power-up state
* With VDDD at 0 V no branch conducts, so the sense node starts high through this capacitor,
* and the 14:1 leakage of the pair keeps it there.
xcup vdd sense cap_cmim w=8u l=8u

* output
xmi1p senseb sense vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmi1n senseb sense vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmi2p hold senseb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmi2n hold senseb vss vss sg13_hv_nmos w=1u l=0.6u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* wire estimate
cwhold hold vss 50f
cwsenseb senseb vss 10f
.ends vddd_monitor
