* efuse: bench model of a silicided poly link (drawn as an rsil near 0.5 x 5 um)
.subckt efuse a b r_intact=75 r_blown=20k blown=0 blow_current=8m blow_time=0.5u

* blown resistance
* A plain resistor, so a bench can sweep it with alter @r.<instance>.rb[resistance].
rb a b {r_blown}

* intact conductance in parallel, with its blow count (Verilog-A, compiled by OpenVAF)
nlink a b efuse_link_model
.model efuse_link_model efuse_link r_intact={r_intact} r_blown={r_blown} blown={blown}
+ blow_current={blow_current} blow_time={blow_time}
.ends efuse
