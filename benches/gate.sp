* gate: standby entered and left at eight phases of the request, with the ring, gates, buffers and qed's input stage

.include $ROOT/circuits/clkbuf.spice

.param close_gap=40n
.csparam supply={vdd}
.csparam close_gap={close_gap}

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROL VOLTAGE, held mid-range as C1 holds it
Vctrl ctrl_source 0 0.85
Rctrl ctrl_source vctrl 250
Cctrl vctrl 0 0.25p

* BAND, chosen below for about 625 MHz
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

* STBY AND GATE_EN
* Registers of the 50 MHz logic, each through 1 kOhm with 100 ps edges; the control block
* rewrites both waveforms for each phase of the request.
Vstby stby_source 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
Rstby stby_source stby 1k
Vgate gate_source 0 pwl(0 {vdd} 1 {vdd})
Rgate gate_source gate_en 1k
Cwire_gate_en gate_en 0 10f $ route from the logic to the four gates

* RING
Xring vctrl band5 band4 band3 band2 band1 band0 stby p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring

* FEEDBACK TAPS, one on each quadrature phase as in the core
Xfb p0 fb vdd 0 clkbuf
Xfb270 p270 fb270 vdd 0 clkbuf
Xtap90 p90 tap90 vdd 0 clkbuf
Xtap180 p180 tap180 vdd 0 clkbuf
Cwire_fb fb 0 12f $ detector input and wire
Cwire_fb270 fb270 0 12f
Cwire_tap90 tap90 0 12f
Cwire_tap180 tap180 0 12f

* OUTPUT GATES AND BUFFERS, trim at mid code
Xgate_i p0 gate_en gated_i vdd 0 outgate
Xgate_q p90 gate_en gated_q vdd 0 outgate
Xgate_ib p180 gate_en gated_ib vdd 0 outgate
Xgate_qb p270 gate_en gated_qb vdd 0 outgate
Xbuf_i gated_i vdd 0 0 0 0 0 ck_i vdd 0 outbuf
Xbuf_q gated_q vdd 0 0 0 0 0 ck_q vdd 0 outbuf
Xbuf_ib gated_ib vdd 0 0 0 0 0 ck_ib vdd 0 outbuf
Xbuf_qb gated_qb vdd 0 0 0 0 0 ck_qb vdd 0 outbuf
Cload_i ck_i 0 100f
Cload_q ck_q 0 100f
Cload_ib ck_ib 0 100f
Cload_qb ck_qb 0 100f

* QED INPUT STAGE
* qed's first inverters as drawn there, two on each output, each into an inverter like its
* second. qed's flip-flops behind them are held in reset outside the trim and are left out,
* because they would take three quarters of the run time.
Xqed_i_clock_n1 qed_i_clock_b ck_i 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_i_clock_p1 qed_i_clock_b ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_i_clock_n2 qed_i_clock qed_i_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_i_clock_p2 qed_i_clock qed_i_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xqed_i_aux_n1 qed_i_aux_b ck_i 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_i_aux_p1 qed_i_aux_b ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_i_aux_n2 qed_i_aux qed_i_aux_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_i_aux_p2 qed_i_aux qed_i_aux_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xqed_q_clock_n1 qed_q_clock_b ck_q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_q_clock_p1 qed_q_clock_b ck_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_q_clock_n2 qed_q_clock qed_q_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_q_clock_p2 qed_q_clock qed_q_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xqed_q_aux_n1 qed_q_aux_b ck_q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_q_aux_p1 qed_q_aux_b ck_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_q_aux_n2 qed_q_aux qed_q_aux_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_q_aux_p2 qed_q_aux qed_q_aux_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xqed_ib_clock_n1 qed_ib_clock_b ck_ib 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_ib_clock_p1 qed_ib_clock_b ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_ib_clock_n2 qed_ib_clock qed_ib_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_ib_clock_p2 qed_ib_clock qed_ib_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xqed_ib_aux_n1 qed_ib_aux_b ck_ib 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_ib_aux_p1 qed_ib_aux_b ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_ib_aux_n2 qed_ib_aux qed_ib_aux_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_ib_aux_p2 qed_ib_aux qed_ib_aux_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xqed_qb_clock_n1 qed_qb_clock_b ck_qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_qb_clock_p1 qed_qb_clock_b ck_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_qb_clock_n2 qed_qb_clock qed_qb_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_qb_clock_p2 qed_qb_clock qed_qb_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xqed_qb_aux_n1 qed_qb_aux_b ck_qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqed_qb_aux_p1 qed_qb_aux_b ck_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_qb_aux_n2 qed_qb_aux qed_qb_aux_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqed_qb_aux_p2 qed_qb_aux qed_qb_aux_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

.control
set num_threads=1
save p0 ck_i ck_q ck_ib ck_qb

* WORK VECTORS
* Made before the first analysis, so that they outlive each run's plot.
let half = supply / 2
let low_level = 0.1 * supply
let high_level = 0.9 * supply
let sample = 5p
let band = 0
let weight = 32
let trial = 0
let level = 0
let period = 1.6n
let trial_f = 0
let below_f = 0
let above_f = 0
let runt_pulses = 0
let gated_high = 0
let not_restarted = 0
let phase = 0
let phase_runts = 0
let phase_high = 0
let phase_entering = 0
let nominal_low = 1

* BAND
* A binary search for the highest band at or under 625 MHz, then the nearer of it and the next.
* At least one of the last two is a band that the search has run, whose frequency is kept. A probe
* runs 14 ns: its fourth rise came by 9.6 ns at ss (band 32, 358 MHz), and a band under about
* 270 MHz would fail its measure.
let measured = vector(64) * 0
let probe = 0
while probe lt 8
  if probe lt 6
    let trial = band + weight
  else
    let trial = band + probe - 6
  end
  if trial gt 63
    let trial = 63
  end
  if measured[trial] gt 0
    let trial_f = measured[trial]
  else
    let level = supply * (floor(trial / 32) - 2 * floor(trial / 64))
    alter vband5 dc = $&level
    let level = supply * (floor(trial / 16) - 2 * floor(trial / 32))
    alter vband4 dc = $&level
    let level = supply * (floor(trial / 8) - 2 * floor(trial / 16))
    alter vband3 dc = $&level
    let level = supply * (floor(trial / 4) - 2 * floor(trial / 8))
    alter vband2 dc = $&level
    let level = supply * (floor(trial / 2) - 2 * floor(trial / 4))
    alter vband1 dc = $&level
    let level = supply * (trial - 2 * floor(trial / 2))
    alter vband0 dc = $&level
    tran 5p 14n 0 20p
    meas tran edge_a when v(p0)=$&half rise=2
    meas tran edge_b when v(p0)=$&half rise=4
    let trial_f = 2 / (edge_b - edge_a)
    destroy all
    let measured[trial] = trial_f
  end
  if probe lt 6
    if trial_f le 625e6
      let band = trial
    end
    let weight = floor(weight / 2)
  end
  if probe eq 6
    let below_f = trial_f
  end
  if probe eq 7
    let above_f = trial_f
  end
  let probe = probe + 1
end
if above_f - 625e6 lt 625e6 - below_f
  let band = trial
  let period = 1 / above_f
else
  let period = 1 / below_f
end

* The band inputs are set again, because the last probe run may have been another band.
let level = supply * (floor(band / 32) - 2 * floor(band / 64))
alter vband5 dc = $&level
let level = supply * (floor(band / 16) - 2 * floor(band / 32))
alter vband4 dc = $&level
let level = supply * (floor(band / 8) - 2 * floor(band / 16))
alter vband3 dc = $&level
let level = supply * (floor(band / 4) - 2 * floor(band / 8))
alter vband2 dc = $&level
let level = supply * (floor(band / 2) - 2 * floor(band / 4))
alter vband1 dc = $&level
let level = supply * (band - 2 * floor(band / 2))
alter vband0 dc = $&level
let frequency_mhz = 1e-6 / period
let step = period / 50

* STANDBY AT EIGHT PHASES OF THE REQUEST
* The ring starts from its clamped state as STBY falls at 0.3 ns. GATE_EN falls a whole number
* of periods later plus the phase, STBY rises close_gap later (two control cycles) and stays
* 20 ns, the shortest standby, and GATE_EN rises after the ring's restart plus the same phase.
* The first phase waits the sequencer's 300 ns for it. The others wait about 20 ns, where the
* restarted ring already runs as it does at 300 ns, to keep the bench short.
let start = 0.3n
let settle = ceil(12n / period) * period
echo "phase runts_entering runts_leaving gated_high_mv" > gate_phases.txt
while phase lt 8
  let offset = phase * period / 8
  let wait = ceil(20n / period) * period
  if phase eq 0
    let wait = ceil(300n / period) * period
  end
  let request = start + ceil(14n / period) * period + offset
  let request_end = request + 100p
  let sleep = request + close_gap
  let sleep_end = sleep + 100p
  let wake = sleep + 20n
  let wake_end = wake + 100p
  let open = wake + wait + offset
  let open_end = open + 100p
  let stop = open + settle
  let start_end = start + 100p
  alter @vgate[pwl] = [ 0 $&supply $&request $&supply $&request_end 0 $&open 0 $&open_end $&supply ]
  alter @vstby[pwl] = [ 0 $&supply $&start $&supply $&start_end 0 $&sleep 0 $&sleep_end $&supply $&wake $&supply $&wake_end 0 ]
  tran $&sample $&stop 0 $&step
  linearize ck_i ck_q ck_ib ck_qb

  * Pulses are counted between two low instants of each output, from 6 ns, after the ring's
  * start, to the end less two periods. A pulse starts at 10% of the supply. It is whole when
  * its 50% crossing is followed by its 90% crossing and by no 50% fall within 90% of the
  * nominal high time, the output's high time over four periods before the request.
  let points = length(time)
  let last = points - 2
  let next = points - 1
  let index = vector(next)
  let count_from = floor(6n / sample)
  let count_to = last - 2 * floor(period / sample)
  let nominal_to = count_from + floor(4 * period / sample)
  let gated_from = floor((request + 2 * period + 1n) / sample)
  let gated_to = floor(open / sample)
  let reopened = floor((open + 2 * period) / sample)
  let asleep = floor(sleep / sample)
  let phase_runts = 0
  let phase_entering = 0
  let phase_high = 0
  foreach output ck_i ck_q ck_ib ck_qb
    let wave = v($output)
    let above_low = wave gt low_level
    let above_half = wave gt half
    let above_high = wave gt high_level
    let high_part = above_half[$&count_from, $&nominal_to]
    let nominal = mean(high_part) * length(high_part) * sample / 4
    let wide = floor(0.9 * nominal / sample)
    if nominal lt nominal_low
      let nominal_low = nominal
    end
    let ahead = last - wide

    * crossings between sample i and i + 1, and their running counts
    let rise_low = above_low[1, $&next] * (1 - above_low[0, $&last])
    let rise_half = above_half[1, $&next] * (1 - above_half[0, $&last])
    let fall_half = above_half[0, $&last] * (1 - above_half[1, $&next])
    let rise_high = above_high[1, $&next] * (1 - above_high[0, $&last])
    let falls = floor(avg(fall_half) * (index + 1) + 0.5)
    let highs = floor(avg(rise_high) * (index + 1) + 0.5)

    * window ends at low instants
    let quiet = (wave[0, $&last] lt low_level) * (index ge count_from)
    let window_from = vecmin(quiet * index + points * (1 - quiet))
    let quiet = (wave[0, $&last] lt low_level) * (index le count_to)
    let window_to = vecmax(quiet * index)
    let inside = (index ge window_from) * (index lt window_to)

    let late_falls = falls[$&wide, $&last] - falls[0, $&ahead]
    let late_highs = highs[$&wide, $&last] - highs[0, $&ahead]
    let whole = rise_half[0, $&ahead] * (late_falls eq 0) * (late_highs gt 0) * inside[0, $&ahead]
    let pulse_starts = rise_low * inside
    let runts = floor(mean(pulse_starts) * length(pulse_starts) - mean(whole) * length(whole) + 0.5)
    let phase_runts = phase_runts + runts
    let entering = pulse_starts * (index lt asleep)
    let entered = whole * (index[0, $&ahead] lt asleep)
    let phase_entering = phase_entering + floor(mean(entering) * length(entering) - mean(entered) * length(entered) + 0.5)

    let level = vecmax(wave[$&gated_from, $&gated_to])
    if level gt phase_high
      let phase_high = level
    end
    let restarted = whole * (index[0, $&ahead] ge reopened)
    if mean(restarted) * length(restarted) lt 1.5
      let not_restarted = not_restarted + 1
    end
  end
  let runt_pulses = runt_pulses + phase_runts
  if phase_high gt gated_high
    let gated_high = phase_high
  end
  let phase_high_mv = phase_high * 1e3
  let phase_leaving = phase_runts - phase_entering
  echo "$&phase $&phase_entering $&phase_leaving $&phase_high_mv" >> gate_phases.txt
  destroy all
  let phase = phase + 1
end
let gated_high_mv = gated_high * 1e3
let nominal_high_ps = nominal_low * 1e12

echo "band = $&band"
echo "frequency_mhz = $&frequency_mhz"
echo "runt_pulses = $&runt_pulses"
echo "gated_high_mv = $&gated_high_mv"
echo "outputs_not_restarted = $&not_restarted"
echo "nominal_high_ps = $&nominal_high_ps"
shell cat gate_phases.txt
.endc
.end
