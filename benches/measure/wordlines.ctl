* UNSELECTED WORDLINE CHECK
* Set before this block: cycle_starts (start of each read and write cycle), period, and the
* string wlprefix (wordline i is v($wlprefix i)). In each cycle window every wordline's maximum
* is taken. The highest is the selected row's; the second highest is the highest unselected
* wordline of that cycle, and the worst of these over all cycles is wl_unselected_v. The lowest
* selected maximum is printed too (wl_selected_min_v), so a cycle without a selected row shows.
.control
let broken = 0
let cycles = length(cycle_starts)
let tlast = time[length(time) - 1]
let unselected = -1
let selected = 1e9
let tworst = -1
if cycles < 1
  let broken = 1
  echo "wordline check: no cycle listed"
end
let index = 0
while index < cycles
  let tcycle = cycle_starts[index]
  let tend = tcycle + period
  * A window may end on the last time point, give or take rounding of the start times.
  if tend > tlast + 1e-12
    let broken = 1
    echo "wordline check: the cycle from $&tcycle s ends after the run"
  else
    if tend > tlast
      let tend = tlast
    end
  end

  * HIGHEST AND SECOND HIGHEST MAXIMUM OF THE CYCLE
  let first = -1e9
  let second = -1e9
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = -1e9
    meas tran level max v({$wlprefix}$row) from=$&tcycle to=$&tend
    if level < -1e8
      let broken = 1
      echo "wordline check: no maximum of row $row in the cycle from $&tcycle s"
    end
    if level > first
      let second = first
      let first = level
    else
      if level > second
        let second = level
      end
    end
  end
  if second > unselected
    let unselected = second
    let tworst = tcycle
  end
  if first < selected
    let selected = first
  end
  let index = index + 1
end

if broken
  echo "wordline check: an input is missing, no figure"
else
  echo "wl_unselected_v = $&unselected"
  echo "wl_selected_min_v = $&selected"
  echo "wordline check: highest unselected wordline in the cycle from $&tworst s"
end
.endc
