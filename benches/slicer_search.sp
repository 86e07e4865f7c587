* trim search through cal_zero, the part of the slicer bench that the lane's calibration runs

.control
set num_threads=1
option noinit
setplot const

let vhigh = @vsupl[dc]
let code_even = 0
let code_odd = 0
let code_error = 0
let trial_even = 32
let trial_odd = 32
let trial_error = 32
let bit = 5
let j = 0
let level_bit = 0
let read = 0

* mid-scale trial codes at the start, cal_zero from the netlist
let j = 5
while j >= 0
  let level_bit = vhigh * (floor(32 / 2^j) - 2 * floor(32 / 2^(j+1)))
  alter vte$&j dc = $&level_bit
  alter vto$&j dc = $&level_bit
  alter vtx$&j dc = $&level_bit
  let j = j - 1
end

* even and odd searches, MSB first, one step every data_step
* Each step takes the third decision after a code change, 520 ps after it. A 16-unit step
* of the summer trim DAC settles with a time constant of 100 to 140 ps (its cascode drain
* behind the 4 kohm that keeps it off the summer output), so at slow a decision 320 ps after
* the change can still be 2.5 mV off. The odd steps run 100 ps behind the even ones. A
* slicer that reads high at a trial code is trimmed too far up, so that bit is cleared.
* The error search has a step of its own, set by the error slicer's trim DAC (see the
* slicer bench note). Both steps are whole clock periods of 200 ps.
let data_step = 600p
let error_step = 600p

* The first even decision follows the state that the operating point left in the latch, so
* the first step reads the second one.
let read = 475p
stop when time > $&read
tran 5p 60n 0 5p

while bit >= 0
  meas tran even_p find v(qep) at=$&read
  meas tran even_n find v(qen) at=$&read
  if even_p < even_n
    let code_even = trial_even
  end
  let bit = bit - 1
  if bit >= 0
    let trial_even = code_even + 2^bit
  else
    let trial_even = code_even
  end
  let j = 5
  while j >= 0
    let level_bit = vhigh * (floor(trial_even / 2^j) - 2 * floor(trial_even / 2^(j+1)))
    alter vte$&j dc = $&level_bit
    let j = j - 1
  end

  let read = read + 100p
  delete all
  stop when time > $&read
  resume
  meas tran odd_p find v(qop) at=$&read
  meas tran odd_n find v(qon) at=$&read
  if odd_p < odd_n
    let code_odd = trial_odd
  end
  if bit >= 0
    let trial_odd = code_odd + 2^bit
  else
    let trial_odd = code_odd
  end
  let j = 5
  while j >= 0
    let level_bit = vhigh * (floor(trial_odd / 2^j) - 2 * floor(trial_odd / 2^(j+1)))
    alter vto$&j dc = $&level_bit
    let j = j - 1
  end

  let read = read + data_step - 100p
  delete all
  stop when time > $&read
  resume
end

* error search on the trimmed even summer, from the last even decision on
* Its first latch shows each decision 75 ps after the even clock edge.
let bit = 5
while bit >= 0
  meas tran error_p find v(xerror.ap) at=$&read
  meas tran error_n find v(xerror.an) at=$&read
  if error_p < error_n
    let code_error = trial_error
  end
  let bit = bit - 1
  if bit >= 0
    let trial_error = code_error + 2^bit
  else
    let trial_error = code_error
  end
  let j = 5
  while j >= 0
    let level_bit = vhigh * (floor(trial_error / 2^j) - 2 * floor(trial_error / 2^(j+1)))
    alter vtx$&j dc = $&level_bit
    let j = j - 1
  end
  if bit >= 0
    let read = read + error_step
    delete all
    stop when time > $&read
    resume
  end
end

echo "code = $&code_even"
echo "code = $&code_odd"
echo "code = $&code_error"
.endc
