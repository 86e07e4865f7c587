* flip points of every slicer with cal_zero released, by bisection of a DC input level, and
* the untrimmed offsets from the trim's DC move

.control
setplot const

* slicers 0, 1 and 2 are even, odd and error, and the error slicer takes the even summer's gain
let gain = vector(3)
let gain[0] = gain_even
let gain[1] = gain_odd
let gain[2] = gain_even
let code = vector(3)
let code[0] = code_even
let code[1] = code_odd
let code[2] = code_error
let move = vector(3)
let nominal = 0
let moved = 0
let low_up = vector(3)
let high_up = vector(3)
let low_down = vector(3)
let high_down = vector(3)
let state = vector(3)
let centre_up = vector(3)
let centre_down = vector(3)
let centre = 0
let width = 0.5
let step = vector(3)
let finished = vector(3)
let offset_up = vector(3)
let offset_down = vector(3)
let aimed = 0
let side = 0
let residual = vector(3)
let hysteresis = vector(3)
let untrimmed = vector(3)
let resolution = 0.25
let unknown = 1000
let span = 120
let slot_limit = 40
let failed = 0
let phase = 0
let driver = 0
let done = 0
let slots = 0
let member = 0
let slicer = 0
let previous = 0
let decision = 0
let low = 0
let high = 0
let target = 0
let volts = 0
let instant = 0
let sample = 0
let decide = 0
let before = 0
let input = 0
let value = 0
let up = 0
let down = 0
let trim = 0
let now = -80p
let started = 0
let op_points = 0
let clock_high = 0
let clock_low = 0
let even_code = 0
let odd_code = 0
let stage_code = 0

* gains from the gain points, without which no level can be aimed
if gains_found = 0
  let failed = 1
end

if failed = 0

  * The flips run in a transient of their own, from an operating point with cal_zero
  * released and the boost off. A release inside the search's transient leaves the even
  * slicer's flips drifting for nanoseconds (up to 1 mV in a hand run at typical). The boost
  * leaves every DC current as it was, but at the top boost a step at the pads is still 6 %
  * off when the latches sample it 100 ps later.
  reset
  alter vcal dc = 0
  alter vboost2 dc = 0
  alter vboost1 dc = 0
  alter vboost0 dc = 0
  let slicer = 0
  while slicer < 3
    let trim = code[slicer]
    let j = 5
    while j >= 0
      let level_bit = vhigh * (floor(trim / 2^j) - 2 * floor(trim / 2^(j+1)))
      if slicer = 0
        alter vte$&j dc = $&level_bit
      end
      if slicer = 1
        alter vto$&j dc = $&level_bit
      end
      if slicer = 2
        alter vtx$&j dc = $&level_bit
      end
      let j = j - 1
    end
    let slicer = slicer + 1
  end

  let slicer = 0
  while slicer < 3
    let low_up[slicer] = -unknown
    let high_up[slicer] = unknown
    let low_down[slicer] = -unknown
    let high_down[slicer] = unknown
    let state[slicer] = 0
    let finished[slicer] = 0
    let offset_up[slicer] = 0
    let offset_down[slicer] = 0
    let centre_up[slicer] = 0
    let centre_down[slicer] = 0
    let step[slicer] = 1
    let slicer = slicer + 1
  end

  * phases: the even and error slicers at every even clock edge, each leading in turn,
  * then the odd slicer at the odd edges
  let phase = 0
  while (phase < 2) & (failed = 0)
    let driver = phase
    let slots = 0
    while (driver >= 0) & (failed = 0)
      let up = high_up[driver] - low_up[driver]
      let down = high_down[driver] - low_down[driver]
      let done = (up le resolution) & (down le resolution)
      if done
        let slots = 0
        let finished[driver] = 1
        let width = (low_up[driver] + high_up[driver] - low_down[driver] - high_down[driver]) / 4
        if driver = 0
          let driver = 2
        else
          let driver = -1
        end
      else

        * next level for the side the driver last decided on
        * A side starts at its centre, or twice the last slicer's hysteresis past the other
        * side's flip once that is known. Each new bracket end moves out from there in steps
        * that double from the first (1 mV) until the bracket closes, then the bracket is
        * halved. A slicer whose side is done is sent to the other side by a level 1 mV past
        * that side's bracket.
        let previous = state[driver]
        if previous = 0
          let low = low_up[driver]
          let high = high_up[driver]
          let centre = centre_up[driver]
          if high_down[driver] - low_down[driver] le resolution
            let centre = (low_down[driver] + high_down[driver]) / 2 + 2 * width
          end
        else
          let low = low_down[driver]
          let high = high_down[driver]
          let centre = centre_down[driver]
          if high_up[driver] - low_up[driver] le resolution
            let centre = (low_up[driver] + high_up[driver]) / 2 - 2 * width
          end
        end
        let aimed = high - low gt resolution
        let side = previous
        if high - low > resolution
          if (low > -unknown) & (high < unknown)
            let target = (low + high) / 2
          else
            if low > -unknown
              let target = low + step[driver] + (low - centre + abs(low - centre)) / 2
              if centre > target
                let target = centre
              end
            else
              if high < unknown
                let target = high - step[driver] - (centre - high + abs(centre - high)) / 2
                if centre < target
                  let target = centre
                end
              else
                let target = centre
              end
            end
          end
        else
          if previous = 0
            let target = high_up[driver] + 1
          else
            let target = low_down[driver] - 1
          end
        end
        if (abs(target) > span) | (slots >= slot_limit)
          let failed = 1
        end
      end

      * DC level at the source, held from 80 ps after one edge of the driver to the next
      if (done = 0) & (failed = 0)
        * The level is aimed through the gains of the operating points, raised by what the
        * aimed levels of this side have fallen short by so far. At slow the transient reads
        * about 3 % below the DC gain, enough to hold a bisection on one edge of its bracket.
        if side = 0
          let volts = target + offset_up[driver]
        else
          let volts = target + offset_down[driver]
        end
        let volts = (volts / (1000 * gain[driver]) - input_zero) / ctle_gain
        alter vlevel dc = $&volts
        if phase = 0
          let instant = 200p * ceil((now + 110p) / 200p)
        else
          let instant = 200p * ceil((now + 10p) / 200p) + 100p
        end
        let now = instant + 80p
        delete all
        stop when time > $&now
        if started = 0
          tran 5p 60n 0 5p
          let started = 1

          * When the operating point fails, it is solved again with the bench clock starting
          * in the other phase, the even latches tracking and the odd ones holding. The clock
          * edges from 100 ps on are the same. A failed transient leaves no time points, so
          * op_points keeps its 0. See the note on the slicer bench's operating point at fast.
          let op_points = length(time)
          if op_points = 0
            let clock_high = @vsup[dc] - 0.85
            let clock_low = @vsup[dc] - 1.15
            alter @vckp[pulse] = [ $&clock_high $&clock_low 187.5p 25p 25p 75p 200p ]
            alter @vckn[pulse] = [ $&clock_low $&clock_high 187.5p 25p 25p 75p 200p ]
            tran 5p 60n 0 5p
          end

          * move of each offset from the found code to mid-scale, mV at the latch input
          * This operating point (found codes) and the gain points (code 32) are both DC with
          * cal_zero released. The error slicer's trim sits in its input stage and is referred
          * through that stage's gain, and the error slicer also loses the even trim.
          let even_code = v(sep)[0] - v(sen)[0] - gain_even * (v(cp)[0] - v(cn)[0])
          let odd_code = v(sop)[0] - v(son)[0] - gain_odd * (v(cp)[0] - v(cn)[0])
          let stage_code = v(xerror.sp)[0] - v(xerror.sn)[0] - gain_stage * (v(sep)[0] - v(sen)[0])
          let move[0] = 1000 * (even_code - even_zero)
          let move[1] = 1000 * (odd_code - odd_zero)
          let move[2] = 1000 * (stage_code - stage_zero) / gain_stage + move[0]
        else
          resume
        end
        let slots = slots + 1

        * input 20 ps before the edge, where the latches sample it
        let sample = instant - 20p
        meas tran input_p find v(cp) at=$&sample
        meas tran input_n find v(cn) at=$&sample
        let input = input_p - input_n

        * every slicer that decided at this edge narrows the bracket of the side it came from
        * The first even decision of a transient follows the state that the operating point
        * left in the latch, so it only sets the state. A finished slicer's brackets stay as
        * they are, because a level far from its flip can move the flip by 0.3 mV.
        let decide = instant + 75p
        let before = decide - 200p
        let member = 0
        while member < 2 - phase
          let slicer = phase + 2 * member
          if slicer = 0
            meas tran out_p find v(qep) at=$&before
            meas tran out_n find v(qen) at=$&before
            let previous = out_p gt out_n
            meas tran out_p find v(qep) at=$&decide
            meas tran out_n find v(qen) at=$&decide
          end
          if slicer = 1
            meas tran out_p find v(qop) at=$&before
            meas tran out_n find v(qon) at=$&before
            let previous = out_p gt out_n
            meas tran out_p find v(qop) at=$&decide
            meas tran out_n find v(qon) at=$&decide
          end
          if slicer = 2
            meas tran out_p find v(xerror.ap) at=$&before
            meas tran out_n find v(xerror.an) at=$&before
            let previous = out_p gt out_n
            meas tran out_p find v(xerror.ap) at=$&decide
            meas tran out_n find v(xerror.an) at=$&decide
          end
          let decision = out_p gt out_n
          let value = 1000 * gain[slicer] * input
          if (slicer = driver) & (aimed = 1) & (side = 0)
            let offset_up[slicer] = offset_up[slicer] + target - value
          end
          if (slicer = driver) & (aimed = 1) & (side = 1)
            let offset_down[slicer] = offset_down[slicer] + target - value
          end

          * A decision that contradicts its bracket restarts that side from this level.
          if (instant > 300p) & (finished[slicer] = 0) & (previous = 0)
            if decision = 1
              if value < low_up[slicer]
                let low_up[slicer] = -unknown
                let centre_up[slicer] = value
              end
              if value < high_up[slicer]
                let high_up[slicer] = value
              end
            else
              if value > high_up[slicer]
                let high_up[slicer] = unknown
                let centre_up[slicer] = value
              end
              if value > low_up[slicer]
                let low_up[slicer] = value
              end
            end
          end
          if (instant > 300p) & (finished[slicer] = 0) & (previous = 1)
            if decision = 1
              if value < low_down[slicer]
                let low_down[slicer] = -unknown
                let centre_down[slicer] = value
              end
              if value < high_down[slicer]
                let high_down[slicer] = value
              end
            else
              if value > high_down[slicer]
                let high_down[slicer] = unknown
                let centre_down[slicer] = value
              end
              if value > low_down[slicer]
                let low_down[slicer] = value
              end
            end
          end
          let state[slicer] = decision
          let member = member + 1
        end
      end
    end
    let phase = phase + 1
  end

  * offset at the midpoint of the two flips, hysteresis half their difference
  if failed = 0
    let slicer = 0
    while slicer < 3
      let up = (low_up[slicer] + high_up[slicer]) / 2
      let down = (low_down[slicer] + high_down[slicer]) / 2
      let residual[slicer] = (up + down) / 2
      let hysteresis[slicer] = (up - down) / 2
      let untrimmed[slicer] = residual[slicer] + move[slicer]
      let slicer = slicer + 1
    end
  end
end

* A flip that was never found voids the run through a failed measure of its figure.
if (failed = 1) & (gains_found = 1)
  echo "slicer $&driver found no flip within 120 mV in $&slots decisions"
end
if failed = 1
  meas tran residual_mv find v(cp) at=-1
end

* A DC move far from the trim DAC's 1 mV a code points at a wrong operating point, and
* voids the untrimmed offsets through a failed measure.
if failed = 0
  let slicer = 0
  while slicer < 3
    let nominal = code[slicer] - 32
    if slicer = 2
      let nominal = nominal + code_even - 32
    end
    if abs(move[slicer] - nominal) > 0.3 * abs(nominal) + 2
      let moved = move[slicer]
      echo "slicer $&slicer moves by $&moved mV from its code to mid-scale at DC"
      let failed = 2
    end
    let slicer = slicer + 1
  end
  if failed = 2
    meas tran untrimmed_mv find v(cp) at=-1
  end
end

* figures, each in the order even, odd, error
if failed <> 1
  let slicer = 0
  while slicer < 3
    let value = residual[slicer]
    echo "residual_mv = $&value"
    let slicer = slicer + 1
  end
end
if failed = 0
  let slicer = 0
  while slicer < 3
    let value = untrimmed[slicer]
    echo "untrimmed_mv = $&value"
    let slicer = slicer + 1
  end
end
if failed <> 1
  let slicer = 0
  while slicer < 3
    let value = hysteresis[slicer]
    echo "hysteresis_mv = $&value"
    let slicer = slicer + 1
  end
end
.endc
