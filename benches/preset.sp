* preset: the band that the search ends on at VPRESET, and the control voltage where it gives the reference

.csparam supply={vdd}
.csparam target={fref}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* CONTROLS
Vctrl ctrl_source 0 pwl(0 0.85 1 0.85)
Rctrl ctrl_source vctrl 250
Cctrl vctrl 0 0.25p
Vstby stby_source 0 pulse({vdd} 0 0.3n 50p 50p 1 2)
Rstby stby_source stby 1k
Vband5 band5_source 0 0
Vband4 band4_source 0 0
Vband3 band3_source 0 0
Vband2 band2_source 0 0
Vband1 band1_source 0 0
Vband0 band0_source 0 0
Rband5 band5_source band5 1k
Rband4 band4_source band4 1k
Rband3 band3_source band3 1k
Rband2 band2_source band2 1k
Rband1 band1_source band1 1k
Rband0 band0_source band0 1k

* RING
Xring vctrl band5 band4 band3 band2 band1 band0 stby p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring

* OUTPUT LOADS
* The ring deck's loads, so that band and voltage are those of its table
Cload0 p0 0 10f
Cload45 p45 0 10f
Cload90 p90 0 10f
Cload135 p135 0 10f
Cload180 p180 0 10f
Cload225 p225 0 10f
Cload270 p270 0 10f
Cload315 p315 0 10f

* BIAS AND ITS LOADS
Rbias_stby bias_stby 0 1k
Xbias bias_stby ib_cp vpreset vdd_bias 0 bias
Xpump_diode ib_cp ib_cp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpreset vpreset 0 50f

.control
set num_threads=1
save p0 p90 p180 p270 vctrl vpreset

* WORK VECTORS
* Made before the first analysis, because a vector first made after one is lost with it. The
* grid and the ramp runs are the ring table's.
let grid = 0.15 + 0.1 * vector(16)
let grid_count = 16
let sample_v = vector(256)
let sample_f = vector(256)
let band_f = vector(16)
let periods = vector(2)
let periods[0] = 6n
let periods[1] = 5n
let preset = 0
let stage = 1
let band = 32
let step = 16
let step_now = 16
let turned = 0
let going_up = 0
let finished = 0
let have_previous = 0
let previous_up = 0
let previous_band = 32
let previous_error = 0
let compares = 0
let chosen = 0
let level = 0
let frequency = 0
let slowest = 0
let start = 0
let finish = 0
let stop = 0
let sample_step = 16p
let count = 0
let index = 0
let point = 0
let edge = 0
let failures = 0
let measured = 0
let lower = 0
let upper = 0
let lower_f = 0
let upper_f = 0
let low_f = 0
let high_f = 0
let vctrl = 0

* PRESET VOLTAGE
op
let preset = v(vpreset)
destroy all

* BAND SEARCH
* Step-halving from band 32 by 16 at VPRESET, as the logic's search runs on the count difference:
* the step halves on each change of direction, a move past either end stops there with the step
* halved, and the search ends when the step reaches zero, keeping the previous band if it lay
* nearer. Each run holds the band and VCTRL, leaves standby at 0.3 ns, and takes the frequency
* over the eight cycles of P0 from its fourth rising edge. The first run is long enough for
* 150 MHz, later runs for half the slowest frequency seen so far: one step of the search, at most
* 16 codes, changes the frequency by far less. A run without both edges ends the search, and no
* voltage is written.
let stop = 0.5n + 13 / 150e6
while stage = 1
  let level5 = supply * (floor(band / 32) - 2 * floor(band / 64))
  let level4 = supply * (floor(band / 16) - 2 * floor(band / 32))
  let level3 = supply * (floor(band / 8) - 2 * floor(band / 16))
  let level2 = supply * (floor(band / 4) - 2 * floor(band / 8))
  let level1 = supply * (floor(band / 2) - 2 * floor(band / 4))
  let level0 = supply * (band - 2 * floor(band / 2))
  alter vband5 dc = $&level5
  alter vband4 dc = $&level4
  alter vband3 dc = $&level3
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  alter @vctrl[pwl] = [ 0 $&preset 1 $&preset ]
  tran $&sample_step $&stop 0 $&sample_step
  meas tran start when v(p0)=0.9 rise=4
  meas tran finish when v(p0)=0.9 rise=12
  let measured = start gt 0 & finish gt start
  if measured gt 0
    let frequency = 8 / (finish - start)
  end
  destroy all
  if measured = 0
    let failures = 1
    let stage = 0
    break
  end
  if slowest = 0 | frequency lt slowest
    let slowest = frequency
  end
  let stop = 0.5n + 13 * 2 / slowest
  echo "search band $&band f $&frequency"

  let compares = compares + 1
  let going_up = frequency lt target
  let turned = have_previous * (going_up ne previous_up)
  let step_now = step
  if turned gt 0
    let step_now = floor(step / 2)
  end
  let finished = frequency eq target
  if going_up gt 0 & band = 63
    let finished = 1
  end
  if going_up = 0 & band = 0
    let finished = 1
  end
  if finished = 0 & (step_now = 0 | compares = 12)
    let finished = 1
    if have_previous gt 0 & previous_error lt abs(frequency - target)
      let band = previous_band
    end
  end
  if finished = 0
    let have_previous = 1
    let previous_up = going_up
    let previous_band = band
    let previous_error = abs(frequency - target)
    let step = step_now
    if going_up gt 0
      let band = band + step_now
      if band gt 63
        let band = 63
        let step = floor(step_now / 2)
      end
    else
      let band = band - step_now
      if band lt 0
        let band = 0
        let step = floor(step_now / 2)
      end
    end
  else
    let stage = 2
  end
end

* CONTROL VOLTAGE
* The ring table's runs and sampling, so that the voltage is the table's: from standby, VCTRL
* waits at 0.1 V, then ramps to 1.7 V over about six cycles and holds. Each rising edge of P0,
* P90, P180 and P270 after the first starts a one-cycle frequency sample at the cycle's mean
* control voltage; the samples are interpolated onto the grid. The band below, first run from
* the table's guess, gives the periods that size the chosen band's run, as in the table.
let chosen = band
let band = chosen - 1
if failures gt 0
  let stage = 0
end
if band lt 0
  let band = 0
end
while stage gt 1
  let level5 = supply * (floor(band / 32) - 2 * floor(band / 64))
  let level4 = supply * (floor(band / 16) - 2 * floor(band / 32))
  let level3 = supply * (floor(band / 8) - 2 * floor(band / 16))
  let level2 = supply * (floor(band / 4) - 2 * floor(band / 8))
  let level1 = supply * (floor(band / 2) - 2 * floor(band / 4))
  let level0 = supply * (band - 2 * floor(band / 2))
  alter vband5 dc = $&level5
  alter vband4 dc = $&level4
  alter vband3 dc = $&level3
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0

  let sample_from = 0.3n + 0.6 * periods[0]
  let ramp_from = 0.3n + 1.5 * periods[0]
  let ramp_to = ramp_from + 3 * (periods[0] + periods[1])
  let stop = ramp_to + 1.6 * periods[1]
  alter @vctrl[pwl] = [ 0 0.1 $&ramp_from 0.1 $&ramp_to 1.7 ]
  let step = periods[1] / 50
  tran $&step $&stop 0 $&step

  * rising crossings of 0.9 V, linearly interpolated, with VCTRL at each
  let last = length(time) - 2
  let next = last + 1
  let t0 = time[0,$&last]
  let t1 = time[1,$&next]
  let control = v(vctrl)
  let c0 = control[0,$&last]
  let c1 = control[1,$&next]
  let any = 0 * t0
  foreach phase p0 p90 p180 p270
    let wave = v($phase)
    let a0_$phase = wave[0,$&last] - 0.9
    let a1_$phase = wave[1,$&next] - 0.9
    let up_$phase = (a0_$phase lt 0) * (a1_$phase ge 0)
    let any = any + up_$phase
    let previous_$phase = 0
    let held_$phase = 0
  end

  * one sample a cycle and phase: frequency, and VCTRL averaged over the cycle's two edges
  let count = 0
  let index = 0
  while index le last
    if any[index] gt 0 & t1[index] ge sample_from
      foreach phase p0 p90 p180 p270
        let flags = up_$phase
        let below = a0_$phase
        let above = a1_$phase
        if flags[index] gt 0
          let fraction = (0 - below[index]) / (above[index] - below[index])
          let edge = t0[index] + fraction * (t1[index] - t0[index])
          let level = c0[index] + fraction * (c1[index] - c0[index])
          if previous_$phase gt 0 & count lt 256
            let sample_v[count] = (level + held_$phase) / 2
            let sample_f[count] = 1 / (edge - previous_$phase)
            let count = count + 1
          end
          let previous_$phase = edge
          let held_$phase = level
        end
      end
    end
    let index = index + 1
  end

  * nearest sample below and above each grid point
  let failures = 0
  let point = 0
  while point lt grid_count
    let lower = -1
    let upper = 9
    let lower_f = 0
    let upper_f = 0
    let index = 0
    while index lt count
      if sample_v[index] le grid[point] & sample_v[index] gt lower
        let lower = sample_v[index]
        let lower_f = sample_f[index]
      end
      if sample_v[index] gt grid[point] & sample_v[index] lt upper
        let upper = sample_v[index]
        let upper_f = sample_f[index]
      end
      let index = index + 1
    end
    let band_f[point] = 0
    if lower gt 0 & upper lt 9
      let band_f[point] = lower_f + (upper_f - lower_f) * (grid[point] - lower) / (upper - lower)
    else
      let failures = failures + 1
    end
    let point = point + 1
  end
  destroy all
  let low_f = band_f[0]
  let high_f = band_f[15]
  echo "ramp band $&band f_low $&low_f f_high $&high_f failures $&failures"
  if failures gt 0
    let stage = 0
  end

  if stage = 2
    let periods[0] = 1 / band_f[0]
    let periods[1] = 1 / band_f[15]
    let band = chosen
    let stage = 3
  else
    if stage = 3
      let stage = 0

      * on the first rising segment that holds the reference
      let point = 0
      while point lt grid_count - 1
        if vctrl = 0 & band_f[point + 1] gt band_f[point] & band_f[point] le target & target le band_f[point + 1]
          let vctrl = grid[point] + (grid[point + 1] - grid[point]) * (target - band_f[point]) / (band_f[point + 1] - band_f[point])
        end
        let point = point + 1
      end
    end
  end
end

* A ramp with a grid point that no samples bracket, or a band that never gives the reference,
* writes no voltage, which the bench reports.
echo "vpreset_v $&preset" > preset.txt
echo "band $&chosen" >> preset.txt
if vctrl gt 0
  echo "vctrl $&vctrl" >> preset.txt
end
.endc
.end
