* ring: tuning curves of every band, the wire-load ratio and the supply power

.csparam supply={vdd}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vctrl ctrl_source 0 pwl(0 0.85 1 0.85)
Rctrl ctrl_source vctrl 1k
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

.control
set num_threads=1
echo "band f_low_hz f_mid_hz f_high_hz" > ring_table.txt

* TUNING CURVES
* One run a band: it starts stopped and leaves standby at 0.3 ns, so the op point is a rest
* state. VCTRL steps 0.45, 0.85, 1.25 V, each level settles for 1.3 ns and three cycles are
* averaged. The band below gives the periods that size the windows, and band 0 starts from a
* long guess. A crossing found after td= may lie up to one time step before td, hence the
* 0.3 ns slack in the window checks.
let periods = vector(3)
let periods[0] = 6n
let periods[1] = 6n
let periods[2] = 6n
let settle = 1.3n
let nearest = 0
let nearest_error = 1e12
let nearest_period = 1.6n
let band = 0
while band < 64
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

  let mid_step = 0.7n + 5.5 * periods[0]
  let mid_ramp = mid_step + 50p
  let mid_from = mid_step + settle
  let high_step = mid_from + 4.3 * periods[1]
  let high_ramp = high_step + 50p
  let high_from = high_step + settle
  let stop = high_from + 4.3 * periods[2]
  alter @vctrl[pwl] = [ 0 0.45 $&mid_step 0.45 $&mid_ramp 0.85 $&high_step 0.85 $&high_ramp 1.25 ]
  let step = periods[2] / 50
  tran $&step $&stop 0 $&step

  let low_start = -1
  let low_finish = -1
  let mid_start = -1
  let mid_finish = -1
  let high_start = -1
  let high_finish = -1
  meas tran low_start when v(p0)=0.9 rise=3
  meas tran low_finish when v(p0)=0.9 rise=6
  meas tran mid_start when v(p0)=0.9 rise=1 td=$&mid_from
  meas tran mid_finish when v(p0)=0.9 rise=4 td=$&mid_from
  meas tran high_start when v(p0)=0.9 rise=1 td=$&high_from
  meas tran high_finish when v(p0)=0.9 rise=4 td=$&high_from
  let low = 0
  let mid = 0
  let high = 0
  if low_start > 0 & low_finish > low_start & low_finish < mid_step
    let low = 3 / (low_finish - low_start)
    let periods[0] = 1 / low
  end
  if mid_start > mid_from - 0.3n & mid_finish > mid_start & mid_finish < high_step
    let mid = 3 / (mid_finish - mid_start)
    let periods[1] = 1 / mid
  end
  if high_start > high_from - 0.3n & high_finish > high_start
    let high = 3 / (high_finish - high_start)
    let periods[2] = 1 / high
  end
  if abs(mid - 625e6) < nearest_error
    let nearest = band
    let nearest_error = abs(mid - 625e6)
    let nearest_period = periods[1]
  end
  echo "$&band $&low $&mid $&high" >> ring_table.txt
  destroy all
  let band = band + 1
end

* WIRE RATIO AND POWER
* The band nearest 625 MHz at mid control, loaded and bare
let level5 = supply * (floor(nearest / 32) - 2 * floor(nearest / 64))
let level4 = supply * (floor(nearest / 16) - 2 * floor(nearest / 32))
let level3 = supply * (floor(nearest / 8) - 2 * floor(nearest / 16))
let level2 = supply * (floor(nearest / 4) - 2 * floor(nearest / 8))
let level1 = supply * (floor(nearest / 2) - 2 * floor(nearest / 4))
let level0 = supply * (nearest - 2 * floor(nearest / 2))
let results = vector(3)
let wire = 1
while wire >= 0
  alterparam ring_wire = $&wire
  reset
  alter vband5 dc = $&level5
  alter vband4 dc = $&level4
  alter vband3 dc = $&level3
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  alter @vctrl[pwl] = [ 0 0.85 1 0.85 ]
  let step = nearest_period / 50
  let stop = 0.5n + 7.6 * nearest_period
  tran $&step $&stop 0 $&step
  let start = -1
  let finish = -1
  meas tran start when v(p0)=0.9 rise=3
  meas tran finish when v(p0)=0.9 rise=7
  let results[wire] = 0
  if start > 0 & finish > start
    let results[wire] = 4 / (finish - start)
    if wire = 1
      meas tran supply_current avg i(vdd) from=start to=finish
      let results[2] = -supply_current * supply
    end
  end
  destroy all
  let wire = wire - 1
end
echo "band f_loaded_hz f_bare_hz" > ring_wire.txt
let loaded = results[1]
let bare = results[0]
echo "$&nearest $&loaded $&bare" >> ring_wire.txt
let power_mw = results[2] * 1e3
let band_625 = nearest
print band_625 power_mw
.endc
.end
