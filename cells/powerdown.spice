.subckt powerdown en clk_fast main_en awake vout vin vss clk clk_main ena rst_n ladder_en vctrl
+ clk_fine clk_fine_g

* en inverted
xpenb en_b en vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; drives two inverters, the discharge gate and the release clear
xnenb en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos for a balanced edge

* array enable, once the controller is awake
xpenaen ena_b en vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; ENA falls within 0.9 ns of EN at ss
xpenaawake ena_b awake vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the en device
xnenaen ena_b en ena_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ; twice the pmos for the stack
xnenaawake ena_stack awake vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as the top device of the stack
xpena ena ena_b vin vin sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.4 pF of nand2 inputs in the array
xnena ena ena_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; off edge under 0.5 ns at ss

* controller reset release
* RST_N rises once an rc charged from vctrl itself crosses the trigger below, so it cannot rise
* before the switched supply is up. The clear device empties the rc while EN is low and, through
* the resistor, pulls vctrl down in power-down.
xrrelease vctrl release_delay vss rppd w=0.5u l=65u ; 33 kOhm, 1.8 ns with the 55 fF below
xcrelease release_delay vss cap_cmim w=6u l=6u ; 55 fF, RST_N rises 1.4 to 1.9 ns after vctrl reaches 90% of vin
xnrelease release_delay en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clears 55 fF within 0.1 ns
xpschmitt release_b release_delay vctrl vctrl sg13_lv_pmos w=1u l=0.13u ng=1 ; holds release_b near vctrl with the capacitor below
xnschmittout release_b release_delay release_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ; sized for a 0.3 ns RST_N edge at ss
xnschmitt release_n release_delay vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as the top device of the stack
xnschmittfb release_n release_b vctrl vss sg13_lv_nmos w=1u l=0.13u ng=1 ; hysteresis on the rising input, against supply noise
xcrelease_b vctrl release_b cap_cmim w=2.5u l=2.5u ; 10 fF, follows a supply ramp that the pmos in weak inversion cannot
xprst rst_n release_b vctrl vctrl sg13_lv_pmos w=1u l=0.13u ng=1 ; reset pins of the synchronizer and route
xnrst rst_n release_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; twice the pmos, holds rst_n low while the supply comes up
cwire_rst rst_n vss 5f ; estimated route to the controller

* ladder enable
xpladder ladder_en en_b vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; two ladder switch gates
xnladder ladder_en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos
cwire_ladder ladder_en vss 10f ; estimated route to both ladders

* fast clock gate
xpclkfast clk_b clk_fast vin vin sg13_lv_pmos w=1.5u l=0.13u ng=1 ; sized for the 6 um inverter below
xpclken clk_b en vin vin sg13_lv_pmos w=1.5u l=0.13u ng=1 ; holds clk_b high while en is low
xnclkfast clk_b clk_fast clk_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ; clock on top because en is static
xnclken clk_stack en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as the top device of the stack
xpclk clk clk_b vin vin sg13_lv_pmos w=6u l=0.13u ng=2 ; 45 fF and its own drains within about 110 ps at ss_cold
xnclk clk clk_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; half the pmos
cwire_clk clk vss 20f ; estimated route to the controller, the window comparators and the main clock gate

* fine clock gate
* The controller takes clk_fine_g only through latches and gates that close on its clock, so its
* edges follow those of clk within the flow's input delay, at a fifth of the load.
xpfinefast fine_b clk_fine vin vin sg13_lv_pmos w=0.4u l=0.13u ng=1 ; sized for the 1.2 um inverter below
xpfineen fine_b en vin vin sg13_lv_pmos w=0.4u l=0.13u ng=1 ; holds fine_b high while en is low
xnfinefast fine_b clk_fine fine_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clock on top because en is static
xnfineen fine_stack en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as the top device of the stack
xpfine clk_fine_g fine_b vin vin sg13_lv_pmos w=1.2u l=0.13u ng=1 ; 13 fF of route and controller input
xnfine clk_fine_g fine_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; half the pmos
cwire_fine clk_fine_g vss 10f ; estimated route to the controller

* main comparator clock gate
* main_en comes from a rising-edge flop and changes in the high phase, so it passes a latch that
* is open only while clk is low. The latch opens on clk_n, one inverter after clk falls, so a
* rising main_en reaches the nand only once clk is low.
xpmainclkn main_clk_n clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; four latch gates
xnmainclkn main_clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum
xplatchin latch_p main_en vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; drives one inverter
xplatchclk main_hold_b clk latch_p vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same as the input device
xnlatchclk main_hold_b main_clk_n latch_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum
xnlatchin latch_n main_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum
xpmainhold main_hold main_hold_b vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; one nand input and the keeper
xnmainhold main_hold main_hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum
xpkeepin keep_p main_hold vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, on only while clk is high
xpkeepclk main_hold_b main_clk_n keep_p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum
xnkeepclk main_hold_b clk keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum
xnkeepin keep_n main_hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum
xpmainclk main_b clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; sized for the 2 um inverter below
xpmainen main_b main_hold vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same as the clock device
xnmainclk main_b clk main_stack vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; clock on top, main_hold settles first
xnmainen main_stack main_hold vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; same as the top device of the stack
xpmain clk_main main_b vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; one comparator clock of 10 fF within about 105 ps at ss_cold
xnmain clk_main main_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos
cwire_main clk_main vss 3f ; the gate is placed beside the main comparator

* controller supply switch
* The synthesised controller leaks about 16 uA at ff_hot, so its supply is switched off in
* power-down. Its outputs then fall to vss, which holds READY low, and ENA keeps every unit off.
xphdrb hdr_b en_b vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; first stage of the switch driver
xnhdrb hdr_b en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos
xphdrg hdr_g hdr_b vin vin sg13_lv_pmos w=8u l=0.13u ng=2 ; 0.2 pF of switch gate in about 0.5 ns
xnhdrg hdr_g hdr_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; half the pmos
xpswitch vctrl hdr_g vin vin sg13_lv_pmos w=200u l=0.13u ng=40 ; 14 Ohm at ss_hot, 7 mV at 0.53 mA, 0.7 uA off at ff_hot

* switched supply decoupling
* The controller draws about 2 pC at each CLK_FAST edge. Four 8.3 pF squares beside its own cell
* capacitance hold the switched supply within about 50 mV of VIN.
xctrl_cap0 vctrl vss cap_cmim w=74.5u l=74.5u
xctrl_cap1 vctrl vss cap_cmim w=74.5u l=74.5u
xctrl_cap2 vctrl vss cap_cmim w=74.5u l=74.5u
xctrl_cap3 vctrl vss cap_cmim w=74.5u l=74.5u

* vout discharge
xrdischarge vout discharge vss rppd w=10u l=5.5u b=0 ; 150 Ohm, 10 um wide for the 5 mA peak
xndischarge discharge en_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 30 to 70 Ohm with en_b at vin
.ends powerdown
