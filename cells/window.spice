.subckt window vref vout ladder_en range0 range1 clk vin vss high low vref_main vout_main

xladder vref vout ladder_en range0 range1 vref_main vout_main vout_dn vref_hi vref_lo vout_lo vss window_ladder

* high asserts above vref/r, low below r vref
xhigh vout_dn vref_hi clk high high_n vin vss strongarm
xlow vref_lo vout_lo clk low low_n vin vss strongarm

* wire estimates, the unused outputs loaded like the used ones
cwirehigh high vss 10f
cwirehighn high_n vss 15f
cwirelow low vss 10f
cwirelown low_n vss 15f

.ends window
