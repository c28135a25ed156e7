* Control block of the loop bench's preset deck, which closed_loop.sh appends to the ring deck's
* circuit with fref set by .csparam. Writes preset.txt: band, vctrl and the band's gain there.
.control
set num_threads=1
save p0 vpreset

* WORK VECTORS
let band_f = vector(64) - 1
let low = 0
let high = 63
let band = 31
let volt = 0.85
let preset = 0.85
let chosen = -1
let stage = 0
let iteration = 0
let frequency = 0
let previous_v = 0
let previous_f = 0
let next_v = 0
let start = 0
let finish = 0
let last = 0
let next = 0
let rises = 0
let step = 1 / (fref * 50)
let stop = 0.5n + 10 / fref
let gain = 0

* PRESET VOLTAGE
op
let preset = v(vpreset)
let volt = preset
destroy all

* SEARCH, THEN CONTROL VOLTAGE
* Every point is one run from standby with VCTRL held, timed over the fourth to eighth rising
* edges of P0, because the first periods are slow; a band too slow to give eight edges counts as
* 0 Hz. Stage 0 halves the codes at VPRESET (bands rise with the code), stage 1 keeps the nearer
* of the two codes either side of the reference, as the search does, and stage 2 takes secant
* steps in VCTRL until the band is within 0.02% of the reference.
while stage lt 3
  if stage = 1
    if band_f[low] lt 0
      let band = low
    else
      if band_f[high] lt 0
        let band = high
      else
        let chosen = low
        if abs(band_f[high] - fref) lt abs(band_f[low] - fref)
          let chosen = high
        end
        let band = chosen
        let previous_v = preset
        let previous_f = band_f[chosen]
        let volt = preset + 0.05
        if previous_f gt fref
          let volt = preset - 0.05
        end
        let stage = 2
      end
    end
  end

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
  alter @vctrl[pwl] = [ 0 $&volt 1 $&volt ]
  tran $&step $&stop 0 $&step
  let last = length(time) - 2
  let next = last + 1
  let wave = v(p0) - 0.9
  let rising = (wave[0,$&last] lt 0) * (wave[1,$&next] ge 0)
  let rises = mean(rising) * length(rising)
  let frequency = 0
  if rises ge 8
    meas tran start when v(p0)=0.9 rise=4
    meas tran finish when v(p0)=0.9 rise=8
    let frequency = 4 / (finish - start)
  end
  destroy all
  echo "band $&band vctrl $&volt f_hz $&frequency"

  if stage lt 2
    let band_f[band] = frequency
    if stage = 0
      if frequency lt fref
        let low = band
      else
        let high = band
      end
      let band = floor((low + high) / 2)
      if high - low le 1
        let stage = 1
      end
    end
  else
    let iteration = iteration + 1
    if abs(frequency - fref) lt 2e-4 * fref
      let gain = (frequency - previous_f) / (volt - previous_v)
      let stage = 3
    else
      if iteration ge 6 | frequency = previous_f
        echo "Error: preset: no control voltage of band $&band within 0.02% of the reference"
        quit 1
      end
      let next_v = volt + (fref - frequency) * (volt - previous_v) / (frequency - previous_f)
      let previous_v = volt
      let previous_f = frequency
      let volt = next_v
      if volt lt 0.2 | volt gt 1.6
        echo "Error: preset: band $&band needs VCTRL outside 0.2 to 1.6 V"
        quit 1
      end
    end
  end
end

echo "band $&chosen" > preset.txt
echo "vctrl $&volt" >> preset.txt
echo "gain $&gain" >> preset.txt
.endc
.end
