* model_isf: the ring's impulse sensitivity from charge kicks, its edges and its bias points over one cycle
* model.sh appends this to the ring deck's circuit, with the band and control voltage of the
* preset deck for 625 MHz set by .csparam band and vctrl. Writes isf_edges.txt, isf_kicks.txt,
* isf_nodes.txt and isf_bias.txt.

* CHARGE KICKS INTO STAGE 1'S A OUTPUT
* A bench stimulus, not part of the ring: triangular pulses of kick_charge, 8.618 nominal
* cycles apart, so that the 40 kicks after the first fall at phases spread evenly round the
* cycle whatever the ring's exact period. The first kick only sets the halves' skew: the A and B
* halves leave standby about 1% of a period off the skew that they keep after any kick, where
* the ring runs about 0.4% slower (see the failure notes).
.param kick_charge=1f
.param kick_period=1.6n
.param kick_edge={kick_period/100}
.param kick_first={8*kick_period}
.param kick_spacing={8.618*kick_period}
Ikick 0 xring.a1 pulse(0 {kick_charge/kick_edge} {kick_first} {kick_edge} {kick_edge} 0 {kick_spacing})
.csparam kick_charge={kick_charge}
.csparam kick_period={kick_period}
.csparam kick_edge={kick_edge}
.csparam kick_first={kick_first}
.csparam kick_spacing={kick_spacing}

.save v(p0) v(p90) v(p180) v(p270) v(xring.a0) v(xring.a1) v(xring.a2) v(xring.a3) v(xring.b0) v(xring.b1) v(xring.b2) v(xring.b3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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

* FREE RUN WITH THE KICKS, 200 steps a cycle
let period = kick_period
let kicks = 41
let stop = kick_first + (kicks - 1) * kick_spacing + 8 * period
let step = period / 200
tran $&step $&stop 0 $&step
let half = supply / 2

* KICK SCHEDULE
echo "first_s spacing_s count charge_c edge_s period_s" > isf_kicks.txt
echo "$&kick_first $&kick_spacing $&kicks $&kick_charge $&kick_edge $&period" >> isf_kicks.txt

* RISING EDGES OF THE FOUR OUTPUTS
* Crossings are found on the vectors and linearly interpolated; the k-th crossing's step is the
* first whose running count of crossings reaches k (the running mean times the step number).
* echo prints six digits, so each time is written as whole nanoseconds and the rest.
let last = length(time) - 2
let next = last + 1
let t0 = time[0,$&last]
let t1 = time[1,$&next]
let steps = length(t0)
echo "output ns fraction_s" > isf_edges.txt
let output = 0
foreach phase p0 p90 p180 p270
  let wave = v($phase) - half
  let a0 = wave[0,$&last]
  let a1 = wave[1,$&next]
  let up = (a0 lt 0) * (a1 ge 0)
  let running = floor(avg(up) * (vector(steps) + 1) + 0.5)
  let crossings = running[last]
  let crossing = 1
  while crossing le crossings
    let index = floor(mean(running lt crossing) * steps + 0.5)
    let edge = t0[index] + (0 - a0[index]) / (a1[index] - a0[index]) * (t1[index] - t0[index])
    let whole = floor(edge * 1e9)
    let fraction = edge - whole * 1e-9
    echo "$&output $&whole $&fraction" >> isf_edges.txt
    let crossing = crossing + 1
  end
  let output = output + 1
end

* STAGE PHASES AND BIAS POINTS in the fifth cycle after the first kick
* Each node's rising crossing, in cycles after P0's, and its voltage at 16 even phases from P0's
* rising crossing on.
meas tran cycle_start when v(p0)=$&half rise=13
meas tran cycle_end when v(p0)=$&half rise=14
let cycle = cycle_end - cycle_start
echo "a0 a1 a2 a3 b0 b1 b2 b3" > isf_nodes.txt
set line = ""
foreach node a0 a1 a2 a3 b0 b1 b2 b3
  meas tran node_rise when v(xring.$node)=$&half rise=1 from=$&cycle_start
  let node_phase = (node_rise - cycle_start) / cycle
  set line = "$line $&node_phase"
end
echo "$line" >> isf_nodes.txt
echo "phase a0 a1 a2 a3 b0 b1 b2 b3" > isf_bias.txt
let point = 0
while point lt 16
  let at = cycle_start + point * cycle / 16
  let point_phase = point / 16
  set line = "$&point_phase"
  foreach node a0 a1 a2 a3 b0 b1 b2 b3
    meas tran node_v find v(xring.$node) at=$&at
    set line = "$line $&node_v"
  end
  echo "$line" >> isf_bias.txt
  let point = point + 1
end

* OUTPUT SLEW at P0's rising crossing, which drives the output gate, over 10 ps
let before = cycle_start - 5e-12
let after = cycle_start + 5e-12
meas tran slew_low find v(p0) at=$&before
meas tran slew_high find v(p0) at=$&after
let slew = (slew_high - slew_low) / 1e-11
echo "p0_slew_v_per_s" > isf_slew.txt
echo "$&slew" >> isf_slew.txt
.endc
.end
