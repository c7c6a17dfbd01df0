.subckt strongarm inp inn clk outp outn vin vss

* clock phases
xclkbp clkb clk vin vin sg13_lv_pmos w=0.5u l=0.13u $ minimum, drives only the tail reset and the delay stage
xclkbn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xclkdp clkd clkb vin vin sg13_lv_pmos w=0.15u l=0.36u $ weak on purpose, holds the latch tail off while the preamplifier gains
xclkdn clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum

* preamplifier
* The pair discharges its drains into the tail capacitor until its own gate-source voltage falls to
* about a threshold, so each decision takes the capacitor's charge and not the pair's channel charge.
* Each side is two separate devices because the kit draws length mismatch once per device.
xinp0 ap inp src vss sg13_lv_nmos w=12u l=0.4u ng=4 $ 9.6 um2 a side, about 1.8 mV of the offset sigma; wide for gm/id
xinp1 ap inp src vss sg13_lv_nmos w=12u l=0.4u ng=4 $ same
xinn0 an inn src vss sg13_lv_nmos w=12u l=0.4u ng=4 $ same
xinn1 an inn src vss sg13_lv_nmos w=12u l=0.4u ng=4 $ same
xtail src clk ct vss sg13_lv_nmos w=2u l=0.13u $ low resistance, so the drains start to fall at the edge
xct ct vss cap_cmim w=5.5u l=5.5u $ 46 fF, about 25 fC a decision at tt and 0.3 to 0.5 V of drain fall
xctrst ct clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, empties the capacitor within the low phase
xpreap ap clk vin vin sg13_lv_pmos w=0.3u l=0.13u $ minimum, light on the drains
xprean an clk vin vin sg13_lv_pmos w=0.3u l=0.13u $ same

* latch
xtail2 tl clkd vss vss sg13_lv_nmos w=0.6u l=0.13u $ small, the latch draws little beyond its own node charge
xlp fp an tl vss sg13_lv_nmos w=2u l=0.3u $ 0.6 um2, its offset is divided by the preamplifier gain of about 4
xln fn ap tl vss sg13_lv_nmos w=2u l=0.3u $ same
xlatnp lp ln fp vss sg13_lv_nmos w=0.8u l=0.3u $ 0.3 um has a lower threshold than the minimum length at ss
xlatnn ln lp fn vss sg13_lv_nmos w=0.8u l=0.3u $ same
xlatpp lp ln vin vin sg13_lv_pmos w=0.4u l=0.13u $ small, only restores the high side
xlatpn ln lp vin vin sg13_lv_pmos w=0.4u l=0.13u $ same
xprelp lp clk vin vin sg13_lv_pmos w=0.3u l=0.13u $ minimum
xpreln ln clk vin vin sg13_lv_pmos w=0.3u l=0.13u $ same
xprefp fp clk vin vin sg13_lv_pmos w=0.3u l=0.13u $ precharged drains let the latch pair integrate before regeneration
xprefn fn clk vin vin sg13_lv_pmos w=0.3u l=0.13u $ same

* isolation inverters
* The output stage hangs on these and not on lp and ln, because its input load depends on the held
* state and gave the latch nodes a state-dependent imbalance (hysteresis up to 17 mV).
xisopp sp lp vin vin sg13_lv_pmos w=0.6u l=0.13u $ light load on the latch node
xisopn sp lp vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, keeps the threshold below the common level where both latch nodes stall
xisonp sn ln vin vin sg13_lv_pmos w=0.6u l=0.13u $ same
xisonn sn ln vss vss sg13_lv_nmos w=0.3u l=0.13u $ same

* output stage
* Each output is pulled up by its own side and down by the other, and a weak cross-coupled pair holds
* both through the reset phase until the next decision. A falling output follows sp or sn directly.
xspbp spb sp vin vin sg13_lv_pmos w=0.4u l=0.13u $ minimum, drives one pull-up
xspbn spb sp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xsnbp snb sn vin vin sg13_lv_pmos w=0.4u l=0.13u $ same
xsnbn snb sn vss vss sg13_lv_nmos w=0.3u l=0.13u $ same
xoutpu outp spb vin vin sg13_lv_pmos w=1u l=0.13u $ drives about 15 fF of wire and capture
xoutpd outp sn vss vss sg13_lv_nmos w=0.6u l=0.13u $ overpowers the keeper
xoutnu outn snb vin vin sg13_lv_pmos w=1u l=0.13u $ same as outp
xoutnd outn sp vss vss sg13_lv_nmos w=0.6u l=0.13u $ same as outp
xkeeppp outp outn vin vin sg13_lv_pmos w=0.3u l=0.3u $ weak keeper
xkeeppn outp outn vss vss sg13_lv_nmos w=0.3u l=0.3u $ weak keeper
xkeepnp outn outp vin vin sg13_lv_pmos w=0.3u l=0.3u $ weak keeper
xkeepnn outn outp vss vss sg13_lv_nmos w=0.3u l=0.3u $ weak keeper

.ends strongarm
