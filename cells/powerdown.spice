.subckt powerdown en clk_fast clk_fine main_en vout vin vss clk clk_fine_g clk_main ena rst_n ladder_en vctrl

* en inverted
xpenb en_b en vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; drives four inverters and the discharge gate
xnenb en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos for a balanced edge

* array enable
xpena ena en_b vin vin sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.4 pF of nand2 inputs in the array
xnena ena en_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; off edge under 0.5 ns at ss

* controller reset
xprst rst_n en_b vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 ; bridge input and route only
xnrst rst_n en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum
cwire_rst rst_n vss 5f ; estimated route to the controller

* ladder enable
xpladder ladder_en en_b vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; two ladder switch gates
xnladder ladder_en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos
cwire_ladder ladder_en vss 10f ; estimated route to both ladders

* fast clock gate
xpclkfast clk_b clk_fast vin vin sg13_lv_pmos w=3u l=0.13u ng=1 ; sized for the 14 um inverter below
xpclken clk_b en vin vin sg13_lv_pmos w=3u l=0.13u ng=1 ; holds clk_b high while en is low
xnclkfast clk_b clk_fast clk_stack vss sg13_lv_nmos w=4u l=0.13u ng=1 ; clock on top because en is static
xnclken clk_stack en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; same as the top device of the stack
xpclk clk clk_b vin vin sg13_lv_pmos w=14u l=0.13u ng=2 ; 40 fF of clock pins and the route within 100 ps at ss
xnclk clk clk_b vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ; half the pmos
cwire_clk clk vss 20f ; estimated route to the controller and three comparators

* fine clock gate
xpfinefast fine_b clk_fine vin vin sg13_lv_pmos w=0.8u l=0.13u ng=1 ; sized for the 2 um inverter below
xpfineen fine_b en vin vin sg13_lv_pmos w=0.8u l=0.13u ng=1 ; holds fine_b high while en is low
xnfinefast fine_b clk_fine fine_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clock on top because en is static
xnfineen fine_stack en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the top device of the stack
xpfine clk_fine_g fine_b vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; bridge input and route only
xnfine clk_fine_g fine_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos
cwire_fine clk_fine_g vss 10f ; estimated route to the controller

* main comparator clock gate
* main_en changes only while clk is low, so a plain and gate cannot glitch
xpmainclk main_b clk vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; sized for the 4 um inverter below
xpmainen main_b main_en vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the clock device
xnmainclk main_b clk main_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; clock on top, main_en settles first
xnmainen main_stack main_en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same as the top device of the stack
xpmain clk_main main_b vin vin sg13_lv_pmos w=4u l=0.13u ng=1 ; one comparator clock of 10 fF and the route
xnmain clk_main main_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the pmos
cwire_main clk_main vss 10f ; estimated route to the main comparator

* controller supply switch
* The synthesised controller leaks about 16 uA at ff_hot, so its supply is switched off in
* power-down. Its outputs then fall to vss, which holds READY low, and ENA keeps every unit off.
xphdrb hdr_b en_b vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; first stage of the switch driver
xnhdrb hdr_b en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos
xphdrg hdr_g hdr_b vin vin sg13_lv_pmos w=8u l=0.13u ng=2 ; 0.2 pF of switch gate in about 0.5 ns
xnhdrg hdr_g hdr_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; half the pmos
xpswitch vctrl hdr_g vin vin sg13_lv_pmos w=200u l=0.13u ng=40 ; 14 Ohm at ss_hot, 7 mV at 0.53 mA, 0.7 uA off at ff_hot

* vout discharge
xrdischarge vout discharge vss rppd w=10u l=5.5u b=0 ; 150 Ohm, 10 um wide for the 5 mA peak
xndischarge discharge en_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 30 to 70 Ohm with en_b at vin
.ends powerdown
