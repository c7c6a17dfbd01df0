.subckt power_array_coarse_unit code ena vin vout vss

* nand2 driver
xpcode gate code vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; turns the unit off in about 90 ps at ss
xpena gate ena vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ; power-down only, small to keep the ena load down
xncode gate code stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ; code on top because it is the late input
xnena stack ena vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as the top device of the stack

* power device
xpower vout gate vin vin sg13_lv_pmos w=9.92u l=0.15u ng=16 ; sixteen fingers of the fine unit
.ends power_array_coarse_unit

.subckt power_array_fine_unit code ena vin vout vss

* nand2 driver
xpcode gate code vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ; edges within 15 ps of the coarse unit
xpena gate ena vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum, power-down only
xncode gate code stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; edges within 15 ps of the coarse unit
xnena stack ena vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as the top device of the stack

* power device
xpower vout gate vin vin sg13_lv_pmos w=0.62u l=0.15u ng=1 ; about 30 uA at ss_hot, l above minimum to cut off leakage
.ends power_array_fine_unit

.subckt power_array
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ ena vin vout vss

* coarse units
xc0 c0 ena vin vout vss power_array_coarse_unit
xc1 c1 ena vin vout vss power_array_coarse_unit
xc2 c2 ena vin vout vss power_array_coarse_unit
xc3 c3 ena vin vout vss power_array_coarse_unit
xc4 c4 ena vin vout vss power_array_coarse_unit
xc5 c5 ena vin vout vss power_array_coarse_unit
xc6 c6 ena vin vout vss power_array_coarse_unit
xc7 c7 ena vin vout vss power_array_coarse_unit
xc8 c8 ena vin vout vss power_array_coarse_unit
xc9 c9 ena vin vout vss power_array_coarse_unit
xc10 c10 ena vin vout vss power_array_coarse_unit
xc11 c11 ena vin vout vss power_array_coarse_unit
xc12 c12 ena vin vout vss power_array_coarse_unit
xc13 c13 ena vin vout vss power_array_coarse_unit
xc14 c14 ena vin vout vss power_array_coarse_unit
xc15 c15 ena vin vout vss power_array_coarse_unit
xc16 c16 ena vin vout vss power_array_coarse_unit
xc17 c17 ena vin vout vss power_array_coarse_unit
xc18 c18 ena vin vout vss power_array_coarse_unit
xc19 c19 ena vin vout vss power_array_coarse_unit
xc20 c20 ena vin vout vss power_array_coarse_unit
xc21 c21 ena vin vout vss power_array_coarse_unit
xc22 c22 ena vin vout vss power_array_coarse_unit
xc23 c23 ena vin vout vss power_array_coarse_unit
xc24 c24 ena vin vout vss power_array_coarse_unit
xc25 c25 ena vin vout vss power_array_coarse_unit
xc26 c26 ena vin vout vss power_array_coarse_unit
xc27 c27 ena vin vout vss power_array_coarse_unit
xc28 c28 ena vin vout vss power_array_coarse_unit
xc29 c29 ena vin vout vss power_array_coarse_unit
xc30 c30 ena vin vout vss power_array_coarse_unit
xc31 c31 ena vin vout vss power_array_coarse_unit
xc32 c32 ena vin vout vss power_array_coarse_unit
xc33 c33 ena vin vout vss power_array_coarse_unit
xc34 c34 ena vin vout vss power_array_coarse_unit
xc35 c35 ena vin vout vss power_array_coarse_unit
xc36 c36 ena vin vout vss power_array_coarse_unit
xc37 c37 ena vin vout vss power_array_coarse_unit
xc38 c38 ena vin vout vss power_array_coarse_unit
xc39 c39 ena vin vout vss power_array_coarse_unit
xc40 c40 ena vin vout vss power_array_coarse_unit
xc41 c41 ena vin vout vss power_array_coarse_unit
xc42 c42 ena vin vout vss power_array_coarse_unit
xc43 c43 ena vin vout vss power_array_coarse_unit
xc44 c44 ena vin vout vss power_array_coarse_unit
xc45 c45 ena vin vout vss power_array_coarse_unit
xc46 c46 ena vin vout vss power_array_coarse_unit
xc47 c47 ena vin vout vss power_array_coarse_unit
xc48 c48 ena vin vout vss power_array_coarse_unit
xc49 c49 ena vin vout vss power_array_coarse_unit
xc50 c50 ena vin vout vss power_array_coarse_unit
xc51 c51 ena vin vout vss power_array_coarse_unit
xc52 c52 ena vin vout vss power_array_coarse_unit
xc53 c53 ena vin vout vss power_array_coarse_unit
xc54 c54 ena vin vout vss power_array_coarse_unit
xc55 c55 ena vin vout vss power_array_coarse_unit
xc56 c56 ena vin vout vss power_array_coarse_unit
xc57 c57 ena vin vout vss power_array_coarse_unit
xc58 c58 ena vin vout vss power_array_coarse_unit
xc59 c59 ena vin vout vss power_array_coarse_unit
xc60 c60 ena vin vout vss power_array_coarse_unit
xc61 c61 ena vin vout vss power_array_coarse_unit
xc62 c62 ena vin vout vss power_array_coarse_unit
xc63 c63 ena vin vout vss power_array_coarse_unit

* fine units
xf0 f0 ena vin vout vss power_array_fine_unit
xf1 f1 ena vin vout vss power_array_fine_unit
xf2 f2 ena vin vout vss power_array_fine_unit
xf3 f3 ena vin vout vss power_array_fine_unit
xf4 f4 ena vin vout vss power_array_fine_unit
xf5 f5 ena vin vout vss power_array_fine_unit
xf6 f6 ena vin vout vss power_array_fine_unit
xf7 f7 ena vin vout vss power_array_fine_unit
xf8 f8 ena vin vout vss power_array_fine_unit
xf9 f9 ena vin vout vss power_array_fine_unit
xf10 f10 ena vin vout vss power_array_fine_unit
xf11 f11 ena vin vout vss power_array_fine_unit
xf12 f12 ena vin vout vss power_array_fine_unit
xf13 f13 ena vin vout vss power_array_fine_unit
xf14 f14 ena vin vout vss power_array_fine_unit
xf15 f15 ena vin vout vss power_array_fine_unit
xf16 f16 ena vin vout vss power_array_fine_unit
xf17 f17 ena vin vout vss power_array_fine_unit
xf18 f18 ena vin vout vss power_array_fine_unit
xf19 f19 ena vin vout vss power_array_fine_unit
xf20 f20 ena vin vout vss power_array_fine_unit
xf21 f21 ena vin vout vss power_array_fine_unit
xf22 f22 ena vin vout vss power_array_fine_unit
xf23 f23 ena vin vout vss power_array_fine_unit
xf24 f24 ena vin vout vss power_array_fine_unit
xf25 f25 ena vin vout vss power_array_fine_unit
xf26 f26 ena vin vout vss power_array_fine_unit
xf27 f27 ena vin vout vss power_array_fine_unit
xf28 f28 ena vin vout vss power_array_fine_unit
xf29 f29 ena vin vout vss power_array_fine_unit
xf30 f30 ena vin vout vss power_array_fine_unit
xf31 f31 ena vin vout vss power_array_fine_unit
.ends power_array
