* efuse: bench model of a silicided poly link (drawn as an rsil near 0.5 x 5 um)
.subckt efuse a b r_intact=75 r_blown=20k blown=0 blow_current=8m blow_time=0.5u
* B-source expressions take these by name, because braced arithmetic inside them misparses.
.param g_blown={1/r_blown} g_extra={1/r_intact - 1/r_blown} rate={1u/blow_time}
+ step_width={0.02*blow_current}

* blown resistance
* A plain resistor, so a bench can sweep it with alter @r.<instance>.rb[resistance].
rb a b {r_blown}

* intact link in parallel
bintact a b i = v(a,b) * g_extra * (1 - v(state))

* blow timer
* The timer charges at 1/blow_time while the link current exceeds blow_current and stops
* near 1.05 V. Past 0.97 it runs on by itself, because the current falls as the link opens.
* Every condition is a smooth step, so an operating point stays bounded.
bsense sense 0 v = v(a,b) * (g_blown + g_extra * (1 - v(state)))
btimer 0 timer i = rate * 0.5 * (1 + tanh((1.05 - v(timer)) / 0.01))
+ * max(0.5 * (1 + tanh((abs(v(sense)) - blow_current) / step_width)),
+ 0.5 * (1 + tanh((v(timer) - 0.97) / 0.005)))
ctimer timer 0 1u
rtimer timer 0 1e12

* link state, 0 intact and 1 blown
bstate state 0 v = max(blown, 0.5 * (1 + tanh((v(timer) - 0.99) / 0.002)))
.ends efuse
