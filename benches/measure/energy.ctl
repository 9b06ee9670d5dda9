* SUPPLY ENERGY
* Set before this block: window_start, window_stop, supply_volts, and the list variable
* supplies naming the 0 V source in series with each supply branch (positive into the block).
.control
let total = 0
let broken = 0
let last = time[length(time) - 1]
if last < window_stop
  let broken = 1
  echo "supply energy: the run ended before the window did, no figure"
end
foreach source $supplies
  let charge = 1e9
  meas tran charge integ i($source) from=$&window_start to=$&window_stop
  if charge > 1e8
    let broken = 1
    echo "supply energy: the current of $source could not be integrated"
  end
  let energy = charge*supply_volts
  let total = total + energy
  let energy_pj = energy*1e12
  if broken = 0
    echo "energy_{$source}_pj = $&energy_pj"
  end
end
if broken
  echo "supply energy: no power figure"
else
  let power_uw = 1e6*total/(window_stop - window_start)
  echo "power_uw = $&power_uw"
end
.endc
