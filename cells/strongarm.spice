.subckt strongarm inp inn clk outp outn vin vss

* evaluation tail
xtail tail clk vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ weak, keeps the pair near moderate inversion for gain
xboost tail boost tailmid vss sg13_lv_nmos w=3u l=0.13u $ strong second tail for regeneration
xboostclk tailmid clk vss vss sg13_lv_nmos w=3u l=0.13u $ holds the second tail off in reset

* the second tail turns on once either drain falls, after the pair has integrated
xbstp1 boost fp vin vin sg13_lv_pmos w=2u l=0.13u $ early trip point on the falling drain
xbstp2 boost fn vin vin sg13_lv_pmos w=2u l=0.13u $ same
xbstn1 boost fp bst1 vss sg13_lv_nmos w=0.3u l=0.13u $ two swapped stacks load fp and fn alike
xbstn2 bst1 fn vss vss sg13_lv_nmos w=0.3u l=0.13u $ same
xbstn3 boost fn bst2 vss sg13_lv_nmos w=0.3u l=0.13u $ same
xbstn4 bst2 fp vss vss sg13_lv_nmos w=0.3u l=0.13u $ same

* input pair
* Each side is four separate devices because the kit draws length mismatch once per device,
* as it will for each drawn finger.
xinp0 fp inp tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ 6.4 um2 a side, about 2.2 mV of the offset sigma
xinp1 fp inp tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ same
xinp2 fp inp tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ same
xinp3 fp inp tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ same
xinn0 fn inn tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ same
xinn1 fn inn tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ same
xinn2 fn inn tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ same
xinn3 fn inn tail vss sg13_lv_nmos w=4u l=0.4u ng=2 $ same

* regenerative latch
xlatnp0 lp ln fp vss sg13_lv_nmos w=1.5u l=0.4u $ 1.2 um2 a side, an offset term as large as the pair
xlatnp1 lp ln fp vss sg13_lv_nmos w=1.5u l=0.4u $ same
xlatnn0 ln lp fn vss sg13_lv_nmos w=1.5u l=0.4u $ same
xlatnn1 ln lp fn vss sg13_lv_nmos w=1.5u l=0.4u $ same
xlatpp lp ln vin vin sg13_lv_pmos w=3u l=0.15u $ short for regeneration at the slow corners, above minimum for matching
xlatpn ln lp vin vin sg13_lv_pmos w=3u l=0.15u $ same

* precharge while clk is low
xprelp lp clk vin vin sg13_lv_pmos w=0.5u l=0.13u $ small, recharges within the 2 ns low phase
xpreln ln clk vin vin sg13_lv_pmos w=0.5u l=0.13u $ same
xprefp fp clk vin vin sg13_lv_pmos w=0.5u l=0.13u $ same
xprefn fn clk vin vin sg13_lv_pmos w=0.5u l=0.13u $ same

* equalizers
* Both pairs are shorted in reset so the two sides recover alike and the reset kickback does not
* depend on the last decision.
xeqlat lp clk ln vin sg13_lv_pmos w=0.5u l=0.13u $ small, only equalizes
xeqdrn fp clk fn vin sg13_lv_pmos w=0.5u l=0.13u $ same

* isolation inverters
* The sr latch hangs on these and not on lp and ln, because its input load depends on the held
* state and gave the latch nodes a state-dependent imbalance (hysteresis up to 17 mV).
xisopp sp lp vin vin sg13_lv_pmos w=1u l=0.13u $ light load on the latch node, switches near mid-rail
xisopn sp lp vss vss sg13_lv_nmos w=0.5u l=0.13u $ same
xisonp sn ln vin vin sg13_lv_pmos w=1u l=0.13u $ same
xisonn sn ln vss vss sg13_lv_nmos w=0.5u l=0.13u $ same

* nor sr latch
xqbp1 qbmid sp vin vin sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xqbp2 qb q qbmid vin sg13_lv_pmos w=1u l=0.13u $ same
xqbn1 qb sp vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum drive, light load
xqbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u $ same
xqp1 qmid sn vin vin sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xqp2 q qb qmid vin sg13_lv_pmos w=1u l=0.13u $ same
xqn1 q sn vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum drive, light load
xqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ same

* output gates
* Each output is a NOR of the latch and of the opposite isolated input, so the output that must
* fall follows sp or sn directly and does not wait for the latch to flip.
xoutpp1 outpmid sn vin vin sg13_lv_pmos w=2u l=0.13u $ series pair, drives about 15 fF of flop and wire
xoutpp2 outp qb outpmid vin sg13_lv_pmos w=2u l=0.13u $ same, latest input next to the output
xoutpn1 outp qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ same
xoutpn2 outp sn vss vss sg13_lv_nmos w=0.5u l=0.13u $ same
xoutnp1 outnmid sp vin vin sg13_lv_pmos w=2u l=0.13u $ same
xoutnp2 outn q outnmid vin sg13_lv_pmos w=2u l=0.13u $ same
xoutnn1 outn q vss vss sg13_lv_nmos w=0.5u l=0.13u $ same
xoutnn2 outn sp vss vss sg13_lv_nmos w=0.5u l=0.13u $ same

.ends strongarm
