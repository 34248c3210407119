trimlink link model testbench: blow threshold, blow time, intact and blown resistance, short pulses and retry

* Each link is fed from its own supply through 100 ohm, about the SL stage and program NMOS
* of a cell. The pulse levels give 0.9 and 1.1 times the blow current into an intact link.
.param r_source=100 r_intact=75 r_blown=20k r_preset=10k blow_current=8m blow_time=0.5u
.param v_read=0.5 v_under={0.9*blow_current*(r_source+r_intact)}
+ v_over={1.1*blow_current*(r_source+r_intact)}
.param t_pulse=100n t_short={0.95*blow_time} t_second={t_pulse+10u} t_retry=2u
+ t_end={t_second+t_short+5u}
.param v_after={0.6m*(r_source+r_intact)} v_retry={0.3m*(r_source+r_preset)}

* under the blow current for twice the blow time
vunder under_src 0 pwl(0 {v_read} {t_pulse} {v_read} {t_pulse+1n} {v_under}
+ {t_pulse+2*blow_time} {v_under} {t_pulse+2*blow_time+1n} {v_read})
runder under_src under {r_source}
xunder under 0 efuse r_intact={r_intact} r_blown={r_blown} blow_current={blow_current}
+ blow_time={blow_time}

* over the blow current, the same pulse
vover over_src 0 pwl(0 {v_read} {t_pulse} {v_read} {t_pulse+1n} {v_over}
+ {t_pulse+2*blow_time} {v_over} {t_pulse+2*blow_time+1n} {v_read})
rover over_src over {r_source}
xover over 0 efuse r_intact={r_intact} r_blown={r_blown} blow_current={blow_current}
+ blow_time={blow_time}

* over the blow current for 0.95 of the blow time, then 0.6 mA
vshort short_src 0 pwl(0 {v_read} {t_pulse} {v_read} {t_pulse+1n} {v_over}
+ {t_pulse+t_short} {v_over} {t_pulse+t_short+1n} {v_after})
rshort short_src short {r_source}
xshort short 0 efuse r_intact={r_intact} r_blown={r_blown} blow_current={blow_current}
+ blow_time={blow_time}

* the same short pulse twice, 10 us apart
vtwice twice_src 0 pwl(0 {v_read} {t_pulse} {v_read} {t_pulse+1n} {v_over}
+ {t_pulse+t_short} {v_over} {t_pulse+t_short+1n} {v_read} {t_second} {v_read} {t_second+1n} {v_over}
+ {t_second+t_short} {v_over} {t_second+t_short+1n} {v_read})
rtwice twice_src twice {r_source}
xtwice twice 0 efuse r_intact={r_intact} r_blown={r_blown} blow_current={blow_current}
+ blow_time={blow_time}

* blown only to 10 kohm, then a retry pulse at the program voltage, 0.3 mA into the link
vretry retry_src 0 pwl(0 {v_read} {t_pulse} {v_read} {t_pulse+1n} {v_over}
+ {t_pulse+2*blow_time} {v_over} {t_pulse+2*blow_time+1n} {v_read} {t_retry} {v_read}
+ {t_retry+1n} {v_retry} {t_retry+2*blow_time} {v_retry} {t_retry+2*blow_time+1n} {v_read})
rretry retry_src retry {r_source}
xretry retry 0 efuse r_intact={r_intact} r_blown={r_preset} blow_current={blow_current}
+ blow_time={blow_time}

* blown from the start, its blown resistance changed as the array testbenches do
vpreset preset_src 0 {v_read}
rpreset preset_src preset {r_source}
xpreset preset 0 efuse r_intact={r_intact} r_blown={r_blown} blown=1

.csparam r_source={r_source} r_blown={r_blown} r_preset={r_preset}
.csparam blow_current={blow_current} blow_time={blow_time} v_over={v_over} t_end={t_end}
.csparam t_retry={t_retry}

.tran 1n {t_end} 0 10n
.save v(under) v(over) v(preset) v(short) v(twice) v(retry)
+ i(vunder) i(vover) i(vpreset) i(vshort) i(vtwice) i(vretry)

.control
alter @r.xpreset.rb[resistance] = r_preset
run
let t_read = t_end - 10n
let i_start = -blow_current
let i_done = -v_over / (r_source + 0.9 * r_blown)

* link resistances
let r_link_under = v(under) / (-i(vunder))
let r_link_over = v(over) / (-i(vover))
let r_link_preset = v(preset) / (-i(vpreset))
* intact, before the pulses
meas tran r_intact_under find r_link_under at=90n
meas tran r_intact_over find r_link_over at=90n
let r_intact_ohm = r_intact_under
print r_intact_ohm
let r_intact_ohm = r_intact_over
print r_intact_ohm

meas tran r_under_after find r_link_under at=$&t_read
let blown_at_0p9 = r_under_after gt 1k
print blown_at_0p9

* The blow is done once the current has fallen to that of 0.9 r_blown.
meas tran t_over_start when i(vover)=$&i_start fall=1
meas tran t_over_done when i(vover)=$&i_done rise=1
let blow_time_ratio = (t_over_done - t_over_start) / blow_time
print blow_time_ratio

* blown, after the pulses
meas tran r_over_after find r_link_over at=$&t_read
meas tran r_preset_end find r_link_preset at=$&t_read
let r_blown_error_pct = 100 * abs(r_over_after - r_blown) / r_blown
print r_blown_error_pct
let r_blown_error_pct = 100 * abs(r_preset_end - r_preset) / r_preset
print r_blown_error_pct

* Short pulses and a retry, over the whole run, so a link that opens late still counts.
* Each figure starts at a failing value, because a let on a failed measure does nothing.
let r_link_short = v(short) / (-i(vshort))
let r_link_twice = v(twice) / (-i(vtwice))
let r_link_retry = v(retry) / (-i(vretry))
meas tran r_short_max max r_link_short
meas tran r_twice_max max r_link_twice
meas tran r_retry_min min r_link_retry from=$&t_retry to=$&t_end
meas tran r_retry_max max r_link_retry from=$&t_retry to=$&t_end
let opened_short_pulse = 1
let opened_short_pulse = r_short_max gt 1k
print opened_short_pulse
let opened_two_pulses = 1
let opened_two_pulses = r_twice_max gt 1k
print opened_two_pulses
let r_retry_kohm = 0
let r_retry_kohm = r_retry_min / 1k
print r_retry_kohm
let r_retry_kohm = 0
let r_retry_kohm = r_retry_max / 1k
print r_retry_kohm
.endc
.end
