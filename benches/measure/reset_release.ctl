*ng_script
* reset release after the switched supply, the synchronizer's edges and ENA until awake, the
* power-down block's own current and clock edges between t_quiet and t_end, and ENA once EN falls
* after t_end

let supply = v(vin)[0]
let half = supply / 2
let supply_up = 0.9 * supply
let edge_low = 0.1 * supply
let edge_high = 0.9 * supply
let usable = 1

* meas clips a window to the record, so a record that ends early is refused here
if time[length(time) - 1] lt t_stop - 1p
  echo "error: the record ends before t_stop"
  let usable = 0
end

* a failed meas keeps its old value, so each one starts from -1 and is checked
let t_enable = -1
let t_supply = -1
let t_release = -1
let t_first = -1
let t_second = -1
let t_awake = -1
meas tran t_enable when v(en)=$&half rise=1
meas tran t_supply when v(vctrl)=$&supply_up rise=1 td=$&t_enable
meas tran t_release when v(rst_n)=$&half rise=1 td=$&t_enable
meas tran t_first when v(sync_first)=$&half rise=1 td=$&t_release
meas tran t_second when v(sync_second)=$&half rise=1 td=$&t_release
meas tran t_awake when v(awake)=$&half rise=1 td=$&t_release
if t_enable lt 0 | t_supply lt 0 | t_release lt 0
  echo "error: EN, the switched supply or RST_N never rises"
  let usable = 0
end
if t_first lt 0 | t_second lt 0 | t_awake lt 0
  echo "error: the synchronizer or awake never rises"
  let usable = 0
end

* synchronizer at the release
let first_at = 1
let second_at = 1
meas tran first_at find v(sync_first) at=$&t_release
meas tran second_at find v(sync_second) at=$&t_release

* ENA from EN up to awake
let ena_early = 1
meas tran ena_early max v(ena) from=$&t_enable to=$&t_awake

* Clock edges after EN, counted up to each synchronizer output. Each cycle also compares the
* main comparator's clock with the gated clock over the cycle: a whole pulse or none is right,
* anything between is a cut pulse.
let edges = 0
let first_edge = 0
let second_edge = 0
let cut_pulses = 0
let whole_pulses = 0
let t_edge = t_enable
let t_previous = -1
while t_edge ge 0
  let t_edge = -1
  let count = edges + 1
  meas tran t_edge when v(clk)=$&half rise=$&count td=$&t_enable
  if t_edge ge 0
    let edges = count
    if t_edge lt t_first
      let first_edge = count
    end
    if t_edge lt t_second
      let second_edge = count
    end
    if t_previous ge 0
      let from = t_previous - (t_edge - t_previous) / 4
      let to = t_edge - (t_edge - t_previous) / 4
      let main_area = -1
      let clock_area = -1
      meas tran main_area integ v(clk_main) from=$&from to=$&to
      meas tran clock_area integ v(clk) from=$&from to=$&to
      if main_area lt -0.5 | clock_area le 0
        echo "error: no clock area in a cycle"
        let usable = 0
      else
        let share = main_area / clock_area
        if share ge 0.9
          let whole_pulses = whole_pulses + 1
        end
        if share gt 0.1 & share lt 0.9
          let cut_pulses = cut_pulses + 1
        end
      end
    end
    let t_previous = t_edge
  end
end
if whole_pulses eq 0
  echo "error: the main comparator's clock never runs"
  let usable = 0
end

* ENA once EN falls
let t_disable = -1
let t_ena_off = -1
meas tran t_disable when v(en)=$&half fall=1 td=$&t_end
meas tran t_ena_off when v(ena)=$&edge_low fall=1 td=$&t_disable
if t_disable lt 0 | t_ena_off lt 0
  echo "error: EN or ENA never falls after t_end"
  let usable = 0
end

* steady operation
let supply_current = 1
let controller_current = 1
meas tran supply_current avg i(vin) from=$&t_quiet to=$&t_end
meas tran controller_current avg i(vctrl_meter) from=$&t_quiet to=$&t_end
let clk_rise = -1
let clk_fall = -1
let main_rise = -1
let main_fall = -1
meas tran clk_rise trig v(clk) val=$&edge_low td=$&t_quiet rise=1 targ v(clk) val=$&edge_high td=$&t_quiet rise=1
meas tran clk_fall trig v(clk) val=$&edge_high td=$&t_quiet fall=1 targ v(clk) val=$&edge_low td=$&t_quiet fall=1
meas tran main_rise trig v(clk_main) val=$&edge_low td=$&t_quiet rise=1 targ v(clk_main) val=$&edge_high td=$&t_quiet rise=1
meas tran main_fall trig v(clk_main) val=$&edge_high td=$&t_quiet fall=1 targ v(clk_main) val=$&edge_low td=$&t_quiet fall=1
if clk_rise le 0 | clk_fall le 0 | main_rise le 0 | main_fall le 0
  echo "error: a clock edge is missing after t_quiet"
  let usable = 0
end

if usable
  let release_margin_ns = 1e9 * (t_release - t_supply)
  let sync_low_mv = 1000 * first_at
  if second_at gt first_at
    let sync_low_mv = 1000 * second_at
  end
  let sync_first_edge = first_edge
  let sync_second_edge = second_edge
  let ena_early_mv = 1000 * ena_early
  let ena_off_ns = 1e9 * (t_ena_off - t_disable)
  let main_cut_pulses = cut_pulses
  let block_ua = -1e6 * (supply_current + controller_current)
  let clk_rise_ps = 1e12 * clk_rise
  let clk_fall_ps = 1e12 * clk_fall
  let main_rise_ps = 1e12 * main_rise
  let main_fall_ps = 1e12 * main_fall
  print release_margin_ns sync_low_mv sync_first_edge sync_second_edge ena_early_mv ena_off_ns
  print main_cut_pulses
  print block_ua clk_rise_ps clk_fall_ps main_rise_ps main_fall_ps
end
