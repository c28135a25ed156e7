* ring: tuning table of every band, the preset voltage, the standby charge, the wire-load ratio and the supply power

.csparam supply={vdd}

* SUPPLIES
* The bias block has its own source, so power_mw counts the ring alone.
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
* A gate input and a small inverter on each phase, about 10 fF
Cload0 p0 0 10f
Cload45 p45 0 10f
Cload90 p90 0 10f
Cload135 p135 0 10f
Cload180 p180 0 10f
Cload225 p225 0 10f
Cload270 p270 0 10f
Cload315 p315 0 10f

* BIAS AND ITS LOADS
* VPRESET is read from the bias block itself; the pump's reference diode and the search switch
* load its two outputs.
Rbias_stby bias_stby 0 1k
Xbias bias_stby ib_cp vpreset vdd_bias 0 bias
Xpump_diode ib_cp ib_cp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpreset vpreset 0 50f

.control
set num_threads=1

* Only what the measures read is kept, because every vector operation in a control loop slows
* with the number of vectors in the plot.
save p0 p90 p180 p270 vctrl vpreset vdd#branch vctrl#branch

* WORK VECTORS
* Made before the first analysis, because a vector first made after one is lost with it.
let grid = 0.15 + 0.1 * vector(16)
let grid_count = 16
let sample_v = vector(256)
let sample_f = vector(256)
let slots = vector(256)
let band_f = vector(16)
let periods = vector(2)
let periods[0] = 6n
let periods[1] = 5n
let calibrated = 0
let results = vector(4)
let wire = 1
let preset = 0.85
let nearest = 0
let nearest_error = 1e12
let nearest_period = 1.6n
let band = 0
let count = 0
let index = 0
let point = 0
let edge = 0
let level = 0
let failures = 0
let value = 0
let lower = 0
let upper = 0
let lower_f = 0
let upper_f = 0

* PRESET VOLTAGE
op
let preset = v(vpreset)
echo "vpreset_v" > ring_preset.txt
echo "$&preset" >> ring_preset.txt
destroy all

* TUNING TABLE
* One run a band, from standby: VCTRL waits at 0.1 V, then ramps to 1.7 V over about six cycles
* and holds. Each rising edge of P0, P90, P180 and P270 after the first starts a one-cycle
* frequency sample at the cycle's mean control voltage; the four phases' samples together are
* interpolated onto the grid. Crossings are found from the vectors, because one meas a crossing
* cost more than the simulation. The band below gives the periods that size the run, and band 0
* is run twice, first from a guess.
echo "band vctrl_v f_hz" > ring_table.txt
while band lt 64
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
  * Only the steps with a crossing are visited: the k-th is the first step whose running count
  * of crossings reaches k (the running mean times the step number, rounded).
  let crossed = any gt 0
  let running = floor(avg(crossed) * (vector(length(crossed)) + 1) + 0.5)
  let crossings = running[last]
  let count = 0
  let crossing = 1
  while crossing le crossings
    let index = floor(mean(running lt crossing) * length(running) + 0.5)
    if t1[index] ge sample_from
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
    let crossing = crossing + 1
  end

  * nearest sample below and above each grid point, the first of equal samples
  let valid = slots lt count
  let failures = 0
  let point = 0
  while point lt grid_count
    let below = valid * (sample_v le grid[point])
    let above = valid * (sample_v gt grid[point])
    let lower = vecmax(below * sample_v - (1 - below))
    let upper = vecmin(above * sample_v + 9 * (1 - above))
    let band_f[point] = 0
    if lower gt 0 & upper lt 9
      let at_lower = below * (sample_v eq lower)
      let at_upper = above * (sample_v eq upper)
      let lower_f = sample_f[vecmin(at_lower * slots + 256 * (1 - at_lower))]
      let upper_f = sample_f[vecmin(at_upper * slots + 256 * (1 - at_upper))]
      let band_f[point] = lower_f + (upper_f - lower_f) * (grid[point] - lower) / (upper - lower)
    else
      let failures = failures + 1
    end
    let point = point + 1
  end

  * A band with a grid point that no samples bracket is written as 0 Hz, which the table's
  * reader rejects.
  if failures gt 0
    let band_f = 0 * band_f
  end
  let point = 0
  if calibrated = 0
    let point = grid_count
  end
  while point lt grid_count
    let level = grid[point]
    let value = band_f[point]
    echo "$&band $&level $&value" >> ring_table.txt
    let point = point + 1
  end

  if band_f[0] gt 0 & band_f[15] gt 0
    let periods[0] = 1 / band_f[0]
    let periods[1] = 1 / band_f[15]
  end

  * frequency at the preset voltage, for the band the search would choose
  let point = floor((preset - 0.15) / 0.1)
  if point ge 0 & point lt grid_count - 1
    let value = band_f[point] + (band_f[point + 1] - band_f[point]) * (preset - grid[point]) / 0.1
    if abs(value - 625e6) lt nearest_error
      let nearest = band
      let nearest_error = abs(value - 625e6)
      let nearest_period = 1 / value
    end
  end
  destroy all
  if calibrated = 1
    let band = band + 1
  end
  let calibrated = 1
end

* WIRE RATIO, POWER AND STANDBY CHARGE
* The band the search would choose for 625 MHz, VCTRL at the preset voltage, loaded and bare.
* The loaded run also gives the charge that the ring takes from VCTRL on leaving standby: what
* the control source gave, less what its capacitor lost, up to the seventh rising edge.
let level5 = supply * (floor(nearest / 32) - 2 * floor(nearest / 64))
let level4 = supply * (floor(nearest / 16) - 2 * floor(nearest / 32))
let level3 = supply * (floor(nearest / 8) - 2 * floor(nearest / 16))
let level2 = supply * (floor(nearest / 4) - 2 * floor(nearest / 8))
let level1 = supply * (floor(nearest / 2) - 2 * floor(nearest / 4))
let level0 = supply * (nearest - 2 * floor(nearest / 2))
while wire ge 0
  alterparam ring_wire = $&wire
  reset
  alter vband5 dc = $&level5
  alter vband4 dc = $&level4
  alter vband3 dc = $&level3
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  alter @vctrl[pwl] = [ 0 $&preset 1 $&preset ]
  let step = nearest_period / 50
  let stop = 0.5n + 7.6 * nearest_period
  tran $&step $&stop 0 $&step
  let start = -1
  let finish = -1
  meas tran start when v(p0)=0.9 rise=3
  meas tran finish when v(p0)=0.9 rise=7
  let results[wire] = 0
  if start gt 0 & finish gt start
    let results[wire] = 4 / (finish - start)
    if wire = 1
      meas tran supply_current avg i(vdd) from=$&start to=$&finish
      let results[2] = -supply_current * supply
      meas tran source_charge integ i(vctrl) from=0 to=$&finish
      meas tran control_start find v(vctrl) at=0
      meas tran control_finish find v(vctrl) at=$&finish
      let results[3] = -source_charge + 0.25p * (control_start - control_finish)
    end
  end
  destroy all
  let wire = wire - 1
end
echo "band f_loaded_hz f_bare_hz" > ring_wire.txt
let loaded = results[1]
let bare = results[0]
echo "$&nearest $&loaded $&bare" >> ring_wire.txt
let standby_fc = results[3] * 1e15
echo "charge_fc" > ring_standby.txt
echo "$&standby_fc" >> ring_standby.txt
let power_mw = results[2] * 1e3
let band_625 = nearest
let vpreset_v = preset
print band_625 power_mw vpreset_v standby_fc
.endc
.end
