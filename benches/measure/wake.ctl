* FIRST CORRECT READ
* Set before this block: vh, period, expected_word, and a deck with v(en), v(ready), v(clk)
* and v(dout0) to v(dout15). The host reads the same word on every cycle from enable on.
.control
let broken = 0
let ten = -1
let tready = -1
meas tran ten when v(en)=$&vh rise=1
meas tran tready when v(ready)=$&vh rise=1
if ten < 0
  let broken = 1
end
if tready < ten
  let broken = 1
end
let found = 0
let edge = 1
while edge < 8
  if found = 0
    if broken = 0
      let tedge = -1
      meas tran tedge when v(clk)=$&vh rise=$&edge td=$&tready
      if tedge > tready
        let tsample = tedge + period - 1e-9
        let wrong = 0
        foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          let expect = floor(expected_word/(2^$bit)) % 2
          let level = -1
          meas tran level find v(dout$bit) at=$&tsample
          if level < -0.5
            let broken = 1
          end
          if (level gt vh) ne expect
            let wrong = 1
          end
        end
        if wrong = 0
          let found = 1
          let wake_ns = (tedge + period - ten)*1e9
        end
      end
    end
  end
  let edge = edge + 1
end
if broken
  echo "wake check: enable, ready, a clock edge or a dout vector is missing, no figure"
else
  if found
    echo "wake_ns = $&wake_ns"
  else
    echo "wake check: no correct read within seven cycles of ready, no figure"
  end
end
.endc
