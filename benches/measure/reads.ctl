* READ CHECK
* Set before this block: read_starts (cycle start of each read), expected_words, vh, period,
* the string wlprefix (wordline i is v($wlprefix i)), and timed = 1 for the access time.
.control
let errors = 0
let broken = 0
let misses = 0
let worst = 0
let reads = length(read_starts)
if length(expected_words) ne reads
  let broken = 1
  echo "read check: $&reads reads but a different number of expected words"
end
let index = 0
while index < reads
  let tcycle = read_starts[index]
  let tsample = tcycle + period - 1e-9
  let word = expected_words[index]

  * SELECTED WORDLINE
  let twl = -1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trow = -1
    meas tran trow when v({$wlprefix}$row)=$&vh rise=1 td=$&tcycle
    if trow > tcycle
      if trow < tsample
        let twl = trow
      end
    end
  end
  if twl < 0
    let misses = misses + 1
  end

  * DATA BITS
  let wrong = 0
  let got = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expect = floor(word/(2^$bit)) % 2
    let level = -1
    meas tran level find v(dout$bit) at=$&tsample
    if level < -0.5
      let broken = 1
    end
    if (level gt vh) ne expect
      let wrong = 1
    end
    let got = got + (level gt vh)*(2^$bit)
    if timed
      if index > 0
        let previous = floor(expected_words[index - 1]/(2^$bit)) % 2
        if previous ne expect
          let tdata = -1
          if twl > 0
            meas tran tdata when v(dout$bit)=$&vh cross=1 td=$&twl
          end
          if tdata < twl
            let misses = misses + 1
          else
            if tdata > tsample
              let misses = misses + 1
            else
              if tdata - twl > worst
                let worst = tdata - twl
              end
            end
          end
        end
      end
    end
  end
  let errors = errors + wrong
  echo "word $&index read $&got expected $&word"
  let index = index + 1
end

if broken
  echo "read check: a dout vector could not be sampled, no figure"
else
  echo "errors = $&errors"
  if timed
    if misses = 0
      if errors = 0
        let read_ns = worst*1e9
        echo "read_ns = $&read_ns"
      end
    else
      echo "read check: $&misses edges not found, no access time"
    end
  end
end
.endc
