array measurement on a stand-in array whose operating point cannot be found: no figure may be printed
* expect-missing imax_ma
* expect-missing fine_ua
* expect-missing coarse_ua
* expect-missing ratio
* expect-missing leak_ua
.param vdd=1.2
.param on_c0=1 on_coarse=1 on_f0=1 on_fine=1 on_ena=1 vout_level=0.9
* supplies and code bits at vin levels
vvin vin 0 {vdd}
vvout vout 0 {vout_level}
vena ena 0 {vdd*on_ena}
vc0 c0 0 {vdd*on_c0}
vcoarse coarse_rest 0 {vdd*on_coarse}
vf0 f0 0 {vdd*on_f0}
vfine fine_rest 0 {vdd*on_fine}

xarray
+ c0 coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest coarse_rest
+ f0 fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ ena vin vout 0 power_array


.subckt power_array c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 ena vin vout vss
* stand-in: 1 mA a coarse unit, 62.5 uA a fine unit, 1 MOhm of leakage
bunits vin vout i = (v(ena)>0.6) * (1m*((v(c0)>0.6)+(v(c1)>0.6)+(v(c2)>0.6)+(v(c3)>0.6)+(v(c4)>0.6)+(v(c5)>0.6)+(v(c6)>0.6)+(v(c7)>0.6)+(v(c8)>0.6)+(v(c9)>0.6)+(v(c10)>0.6)+(v(c11)>0.6)+(v(c12)>0.6)+(v(c13)>0.6)+(v(c14)>0.6)+(v(c15)>0.6)+(v(c16)>0.6)+(v(c17)>0.6)+(v(c18)>0.6)+(v(c19)>0.6)+(v(c20)>0.6)+(v(c21)>0.6)+(v(c22)>0.6)+(v(c23)>0.6)+(v(c24)>0.6)+(v(c25)>0.6)+(v(c26)>0.6)+(v(c27)>0.6)+(v(c28)>0.6)+(v(c29)>0.6)+(v(c30)>0.6)+(v(c31)>0.6)+(v(c32)>0.6)+(v(c33)>0.6)+(v(c34)>0.6)+(v(c35)>0.6)+(v(c36)>0.6)+(v(c37)>0.6)+(v(c38)>0.6)+(v(c39)>0.6)+(v(c40)>0.6)+(v(c41)>0.6)+(v(c42)>0.6)+(v(c43)>0.6)+(v(c44)>0.6)+(v(c45)>0.6)+(v(c46)>0.6)+(v(c47)>0.6)+(v(c48)>0.6)+(v(c49)>0.6)+(v(c50)>0.6)+(v(c51)>0.6)+(v(c52)>0.6)+(v(c53)>0.6)+(v(c54)>0.6)+(v(c55)>0.6)+(v(c56)>0.6)+(v(c57)>0.6)+(v(c58)>0.6)+(v(c59)>0.6)+(v(c60)>0.6)+(v(c61)>0.6)+(v(c62)>0.6)+(v(c63)>0.6)) + 62.5u*((v(f0)>0.6)+(v(f1)>0.6)+(v(f2)>0.6)+(v(f3)>0.6)+(v(f4)>0.6)+(v(f5)>0.6)+(v(f6)>0.6)+(v(f7)>0.6)+(v(f8)>0.6)+(v(f9)>0.6)+(v(f10)>0.6)+(v(f11)>0.6)+(v(f12)>0.6)+(v(f13)>0.6)+(v(f14)>0.6)+(v(f15)>0.6)+(v(f16)>0.6)+(v(f17)>0.6)+(v(f18)>0.6)+(v(f19)>0.6)+(v(f20)>0.6)+(v(f21)>0.6)+(v(f22)>0.6)+(v(f23)>0.6)+(v(f24)>0.6)+(v(f25)>0.6)+(v(f26)>0.6)+(v(f27)>0.6)+(v(f28)>0.6)+(v(f29)>0.6)+(v(f30)>0.6)+(v(f31)>0.6)))
rleak vin vout 1meg
* two sources in a loop make every operating point fail
vloop_a vout loop 0
vloop_b vout loop 0.1
.ends

.control
source $ROOT/benches/measure/array.ctl
.endc
.end
