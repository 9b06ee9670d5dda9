* LINE SWITCH AFTER A SLEEP
* Set before this block: vh, empty_v, t_on (ref_en's rise after the sleep), and the strings
* linknode and timernode (the switch control and the settling timer). From t_on to the end of the
* run, every rise of the switch control through vh is a closing, and every fall of the timer
* through empty_v is an emptying. reconnect_ns is the time from t_on to the last closing, printed
* only when the switch is still closed at the end.
.control
let broken = 0
let n = length(time)
let tlast = time[n - 1]
let link_start = -1
let link_end = -1
let timer_end = -1
meas tran link_start find v({$linknode}) at=$&t_on
meas tran link_end find v({$linknode}) at=$&tlast
meas tran timer_end find v({$timernode}) at=$&tlast
if t_on < 0
  let broken = 1
  echo "reconnect check: no ref_en rise after the sleep"
end
if t_on >= tlast
  let broken = 1
  echo "reconnect check: ref_en rises at or after the end of the run"
end
if link_start < -0.5
  let broken = 1
  echo "reconnect check: no switch control vector"
end
if timer_end < -0.5
  let broken = 1
  echo "reconnect check: no timer vector"
end

if broken = 0
  if link_start > vh
    echo "reconnect check: the line switch was closed when ref_en rose, no figure"
  else
    * EDGES AFTER T_ON
    let inside = time gt t_on
    let closed = (v({$linknode}) gt vh) * inside
    let charged = (v({$timernode}) gt empty_v) * inside
    let closings = closed[1,n-1] gt closed[0,n-2]
    let emptyings = charged[0,n-2] gt charged[1,n-1]
    let link_closings = floor(mean(closings) * (n - 1) + 0.5)
    let timer_emptied = floor(mean(emptyings) * (n - 1) + 0.5)
    echo "link_closings = $&link_closings"
    echo "timer_emptied = $&timer_emptied"
    if link_closings > 0.5
      if link_end > vh
        let t_close = -1
        meas tran t_close when v({$linknode})=$&vh rise=last
        let reconnect_ns = (t_close - t_on) * 1e9
        echo "reconnect_ns = $&reconnect_ns"
      else
        echo "reconnect check: the line switch is open at the end of the run, no figure"
      end
    else
      echo "reconnect check: the line switch never closed after ref_en rose, no figure"
    end
  end
else
  echo "reconnect check: an input is missing, no figure"
end
.endc
