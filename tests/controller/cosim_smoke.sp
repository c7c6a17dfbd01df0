Weirlane controller through d_cosim, port order smoke test

.option num_threads=1
.param vdd=1.2
.csparam supply={vdd}

* clocks and comparator levels
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
vfine clk_fine 0 pulse(0 {vdd} 4.5n 50p 50p 3.95n 8n)
vrst rst_n 0 pwl(0 0 21.5n 0 21.55n {vdd})
vup up 0 pwl(0 {vdd} 440n {vdd} 440.05n 0)
vhigh high 0 0
vlow low 0 pwl(0 {vdd} 140n {vdd} 140.05n 0 160n 0 160.05n {vdd} 440n {vdd} 440.05n 0)

abridge [clk rst_n up high low] [clk_d rst_n_d up_d high_d low_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* CLK_FINE reaches the controller after the clock, as in the macro
afine [clk_fine] [clk_fine_d] fine_to_digital
.model fine_to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=200p fall_delay=200p

acontrol [clk_d clk_fine_d rst_n_d up_d high_d low_d]
+ [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d c15_d c16_d
+ c17_d c18_d c19_d c20_d c21_d c22_d c23_d c24_d c25_d c26_d c27_d c28_d c29_d c30_d c31_d c32_d
+ c33_d c34_d c35_d c36_d c37_d c38_d c39_d c40_d c41_d c42_d c43_d c44_d c45_d c46_d c47_d c48_d
+ c49_d c50_d c51_d c52_d c53_d c54_d c55_d c56_d c57_d c58_d c59_d c60_d c61_d c62_d c63_d f0_d
+ f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d
+ f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d ready_d
+ burst_d main_en_d awake_d]
+ controller
.model controller d_cosim simulation="build/weirlane_ctrl.so"

aoutputs [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d c15_d c16_d
+ c17_d c18_d c19_d c20_d c21_d c22_d c23_d c24_d c25_d c26_d c27_d c28_d c29_d c30_d c31_d c32_d
+ c33_d c34_d c35_d c36_d c37_d c38_d c39_d c40_d c41_d c42_d c43_d c44_d c45_d c46_d c47_d c48_d
+ c49_d c50_d c51_d c52_d c53_d c54_d c55_d c56_d c57_d c58_d c59_d c60_d c61_d c62_d c63_d f0_d
+ f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d
+ f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d ready_d
+ burst_d main_en_d awake_d]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49
+ c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 ready burst
+ main_en awake]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
tran 20p 1010n

let failures = 0
let checks = 0

* every output at four times: wake with three units, burst inside the window
* with two units and the boost, burst outside with COARSE full and FINE at 16,
* and burst after the rollback of 32 of its 64 steps
let point = 0
repeat 4
  if point = 0
    let instant = 110e-9
    let coarse = 3
    let fine = 0
    let state = 1
  end
  if point = 1
    let instant = 150e-9
    let coarse = 3
    let fine = 0
    let state = 3
  end
  if point = 2
    let instant = 411.6e-9
    let coarse = 64
    let fine = 16
    let state = 3
  end
  if point = 3
    let instant = 550e-9
    let coarse = 32
    let fine = 32
    let state = 3
  end
  let bit = 0
  repeat 100
    if bit lt 64
      set node = c$&bit
      let expected = bit lt coarse
    else
      if bit lt 96
        let index = bit - 64
        set node = f$&index
        let expected = index lt fine
      else
        if bit = 96
          set node = ready
          let expected = 0
        end
        if bit = 97
          set node = burst
          let expected = state gt 2
        end
        if bit = 98
          set node = main_en
          let expected = 1
        end
        if bit = 99
          set node = awake
          let expected = 1
        end
      end
    end
    let probe = -1
    meas tran probe find v($node) at=$&instant
    if abs(probe - expected * supply) gt 0.1
      echo "wrong: $node at $&instant s"
      let failures = failures + 1
    end
    let checks = checks + 1
    let bit = bit + 1
  end
  let point = point + 1
end

* in reset AWAKE is low while MAIN_EN is high, which also holds the last two bits in order
let probe = -1
meas tran probe find v(awake) at=10n
if abs(probe) gt 0.1
  echo "wrong: awake at 10 ns"
  let failures = failures + 1
end
let probe = -1
meas tran probe find v(main_en) at=10n
if abs(probe - supply) gt 0.1
  echo "wrong: main_en at 10 ns"
  let failures = failures + 1
end
let checks = checks + 2

* fine tuning after the first guard: READY high, main_en at 125 MHz, read in the low phases where
* the main comparator's clock gate takes it
let probe = -1
meas tran probe find v(ready) at=1000n
if abs(probe - supply) gt 0.1
  echo "wrong: ready at 1000 ns"
  let failures = failures + 1
end
let probe = -1
meas tran probe find v(burst) at=1000n
if abs(probe) gt 0.1
  echo "wrong: burst at 1000 ns"
  let failures = failures + 1
end
let probe = -1
meas tran probe find v(main_en) at=1003.5n
if abs(probe - supply) gt 0.1
  echo "wrong: main_en at 1003.5 ns"
  let failures = failures + 1
end
let probe = -1
meas tran probe find v(main_en) at=1007.5n
if abs(probe) gt 0.1
  echo "wrong: main_en at 1007.5 ns"
  let failures = failures + 1
end
let checks = checks + 4

* Fine steps fall on the edges where CLK_FINE falls (960.5 and 968.5 ns), and not on the one where
* it rises (964.5 ns). With UP low the fine view falls by one unit a step, and it is read in the low
* phase before and after each of these edges.
let point = 0
let view_last = -1
repeat 4
  let instant = 959e-9 + 4e-9 * point
  let view = 0
  let index = 0
  repeat 32
    set node = f$&index
    let probe = -1
    meas tran probe find v($node) at=$&instant
    if probe lt 0
      echo "wrong: no level of $node at $&instant s"
      let failures = failures + 1
    end
    if probe gt supply / 2
      let view = view + 1
    end
    let index = index + 1
  end
  if point gt 0
    let expected = view_last - 1
    if point = 2
      let expected = view_last
    end
    if view ne expected
      echo "wrong: fine view $&view at $&instant s after $&view_last"
      let failures = failures + 1
    end
    let checks = checks + 1
  end
  let view_last = view
  let point = point + 1
end

if checks ne 409
  let failures = failures + 1
end
echo "cosim_smoke_checks = $&checks"
echo "cosim_smoke_failures = $&failures"
.endc

.end
