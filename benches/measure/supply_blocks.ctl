*ng_script
* quiescent current by block over [t_window, t_end]: clocks_ua, window_ua, main_ua, drivers_ua and
* string_ua from the macro's supply probes
* A failed meas keeps its old value, so each average starts at 1 A, which no probe can carry.

let usable = 1
if time[length(time) - 1] lt t_end - 1p
  echo "error: the record ends before the supply window"
  let usable = 0
end

let clocks_current = 1
let window_current = 1
let main_current = 1
let drivers_current = 1
let string_current = 1
if usable
  meas tran clocks_current avg i(v.xdut.vsense_clocks) from=$&t_window to=$&t_end
  meas tran window_current avg i(v.xdut.vsense_window) from=$&t_window to=$&t_end
  meas tran main_current avg i(v.xdut.vsense_main) from=$&t_window to=$&t_end
  meas tran drivers_current avg i(v.xdut.vsense_drivers) from=$&t_window to=$&t_end
  meas tran string_current avg i(v.xdut.vsense_string) from=$&t_window to=$&t_end
end
let largest = abs(clocks_current)
if abs(window_current) gt largest
  let largest = abs(window_current)
end
if abs(main_current) gt largest
  let largest = abs(main_current)
end
if abs(drivers_current) gt largest
  let largest = abs(drivers_current)
end
if abs(string_current) gt largest
  let largest = abs(string_current)
end
if largest gt 0.1
  echo "error: a supply probe of the macro is missing from the record"
  let usable = 0
end

if usable
  let clocks_ua = 1e6 * clocks_current
  let window_ua = 1e6 * window_current
  let main_ua = 1e6 * main_current
  let drivers_ua = 1e6 * drivers_current
  let string_ua = 1e6 * string_current
  print clocks_ua window_ua main_ua drivers_ua string_ua
end
