* model_noise_check: accumulated jitter of the free ring with a seeded white noise current into stage 1's A output
* Appended by make jitter_check to the ring deck's circuit, with the band and control voltage of
* a model bench's preset (.csparam band, vctrl). Writes check_edges.txt and check_source.txt.

* NOISE CURRENT
* A bench stimulus, not part of the ring: Gaussian samples of 12.5 uA rms held for 32 ps, a
* one-sided density of 2 sigma^2 ts = 1e-20 A^2/Hz up to about 15 GHz, about 400 times the white
* density that the noise deck finds into one node, so that 100 cycles accumulate several ps.
* Its seed is the header's.
.param noise_sigma=12.5u
.param noise_hold=32p
Inoise 0 xring.a1 dc 0 trrandom(2 {noise_hold} 0 {noise_sigma} 0)
.csparam noise_sigma={noise_sigma}
.csparam noise_hold={noise_hold}

.save v(p0)

.control
set num_threads=1

* PRESET BAND AND CONTROL VOLTAGE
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
alter @vctrl[pwl] = [ 0 $&vctrl 1 $&vctrl ]

* FREE RUN, 620 cycles at 200 steps a cycle
let period = 1.6e-9
let stop = 620 * period
let step = period / 200
tran $&step $&stop 0 $&step
let half = supply / 2

echo "noise_sigma_a noise_hold_s" > check_source.txt
echo "$&noise_sigma $&noise_hold" >> check_source.txt

* RISING EDGES OF P0, found as in the kick deck
let last = length(time) - 2
let next = last + 1
let t0 = time[0,$&last]
let t1 = time[1,$&next]
let steps = length(t0)
let wave = v(p0) - half
let a0 = wave[0,$&last]
let a1 = wave[1,$&next]
let up = (a0 lt 0) * (a1 ge 0)
let running = floor(avg(up) * (vector(steps) + 1) + 0.5)
let crossings = running[last]
echo "output ns fraction_s" > check_edges.txt
let crossing = 1
while crossing le crossings
  let index = floor(mean(running lt crossing) * steps + 0.5)
  let edge = t0[index] + (0 - a0[index]) / (a1[index] - a0[index]) * (t1[index] - t0[index])
  let whole = floor(edge * 1e9)
  let fraction = edge - whole * 1e-9
  echo "0 $&whole $&fraction" >> check_edges.txt
  let crossing = crossing + 1
end
.endc
.end
