* OFFSET BISECTION
* Set before this block: low and high (delta bounds in V), steps, tend, tdecide, tstep, tmax, and
* the strings positive and negative, the two nodes that decide (positive above negative when
* delta is above the trip point).
* The deck's storage difference is the parameter delta.
* Each tran opens a new plot, so the search state is kept in variables rather than vectors.
.control
set search_low = "$&low"
set search_high = "$&high"
set search_steps = "$&steps"
set search_end = "$&tend"
set search_decide = "$&tdecide"
set search_step = "$&tstep"
set search_max = "$&tmax"

alterparam delta = $search_low
reset
tran $search_step $search_end 0 $search_max
let dlow = -1
let dblow = -1
meas tran dlow find v($positive) at=$search_decide
meas tran dblow find v($negative) at=$search_decide
set low_ok = 0
if dlow < dblow
  if dblow > -0.5
    set low_ok = 1
  end
end

alterparam delta = $search_high
reset
tran $search_step $search_end 0 $search_max
let dhigh = -1
let dbhigh = -1
meas tran dhigh find v($positive) at=$search_decide
meas tran dbhigh find v($negative) at=$search_decide
set high_ok = 0
if dhigh > dbhigh
  if dbhigh > -0.5
    set high_ok = 1
  end
end

set search_broken = 0
set search_count = 0
let count = 0
while count < $search_steps
  let middle = ($search_low + $search_high)/2
  set search_middle = "$&middle"
  alterparam delta = $search_middle
  reset
  tran $search_step $search_end 0 $search_max
  let dmiddle = -1
  let dbmiddle = -1
  meas tran dmiddle find v($positive) at=$search_decide
  meas tran dbmiddle find v($negative) at=$search_decide
  if dbmiddle < -0.5
    set search_broken = 1
  end
  if dmiddle > dbmiddle
    set search_high = $search_middle
  else
    set search_low = $search_middle
  end
  let count = $search_count + 1
  set search_count = "$&count"
end

let offset = ($search_low + $search_high)/2
set offset = "$&offset"
if $low_ok + $high_ok = 2
  if $search_broken = 0
    let offset_mv = 1000*offset
    echo "offset_mv = $&offset_mv"
  else
    echo "offset bisection: a decision could not be read, no figure"
  end
else
  echo "offset bisection: the decision does not flip inside the bounds, no figure"
end
.endc
