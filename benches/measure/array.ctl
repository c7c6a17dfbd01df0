*ng_script
* every run starts from an empty plot list, so a failed operating point
* leaves no vector behind and no figure that depends on it can print

* every unit on
destroy all
op
let imax_ma = i(vvout)*1e3
print imax_ma

* background with every unit off
alterparam on_c0=0
alterparam on_coarse=0
alterparam on_f0=0
alterparam on_fine=0
reset
destroy all
op
let base_ua = i(vvout)*1e6
set base_ua = "$&base_ua"

* one fine unit
alterparam on_f0=1
reset
destroy all
op
let fine_ua = i(vvout)*1e6 - $base_ua
set fine_ua = "$&fine_ua"
print fine_ua

* one coarse unit
alterparam on_f0=0
alterparam on_c0=1
reset
destroy all
op
let coarse_ua = i(vvout)*1e6 - $base_ua
print coarse_ua
let ratio = coarse_ua/$fine_ua
print ratio

* off leakage, every code bit high because that leaks most in the drivers
alterparam on_ena=0
alterparam on_coarse=1
alterparam on_f0=1
alterparam on_fine=1
alterparam vout_level=0
reset
destroy all
op
let leak_ua = -i(vvin)*1e6
print leak_ua
