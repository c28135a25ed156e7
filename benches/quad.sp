quad: edge spacing of the four outputs before and after trim, on the ring, gates, buffers, qed and cmp

* Band 42 with VCTRL at 0.834 V gave 625.0 MHz at tt in the loop bench's preset deck (the ring
* deck's circuit with VCTRL held, design review M8); with these taps the ring runs at 626 MHz.
.param band5=1 band4=0 band3=1 band2=0 band1=1 band0=0
.param vctrl_v=0.834
.param period=1.6n

* Pull-up on the ring's 90-degree output, in microsiemens, and a load there, in fF, for the
* duty-skew row. The pull-up speeds Q's rising edge and slows its falling one; the load delays
* both, so that the rising edge stays inside the trim's range while CK_Q's duty differs from
* the others'. 0 is none.
.param duty_pull=0
.param duty_load=0

* 1 while the comparator's offset is measured: the ring stays in standby and the comparator's
* inputs are forced through 10 Ohm, which overpowers qed's dumps; 0 leaves the force open.
.param offset_run=0

* Phase A from 7 cycles, phase B six windows later, phase C seven windows after that.
.param phase_a={7*period}
.param window={2.5*period}

* SUPPLY
Vdd vdd 0 {vdd}

* RING CONTROL, as the ring deck: VCTRL through 250 Ohm and 0.25 pF, band code through 1 kOhm
Vctrl ctrl_source 0 {vctrl_v}
Rctrl ctrl_source vctrl 250
Cctrl vctrl 0 0.25p
Vstby stby_source 0 pulse({vdd} {vdd*offset_run} 0.3n 50p 50p 1 2)
Rstby stby_source stby 1k
Vband5 band5_source 0 {vdd*band5}
Vband4 band4_source 0 {vdd*band4}
Vband3 band3_source 0 {vdd*band3}
Vband2 band2_source 0 {vdd*band2}
Vband1 band1_source 0 {vdd*band1}
Vband0 band0_source 0 {vdd*band0}
Rband5 band5_source band5 1k
Rband4 band4_source band4 1k
Rband3 band3_source band3 1k
Rband2 band2_source band2 1k
Rband1 band1_source band1 1k
Rband0 band0_source band0 1k

* TAP BUFFER, the core's clkbuf: feedback and dummy detector taps on the four phases
.subckt tap_buffer IN OUT VDD VSS
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwire_mid mid VSS 1f
.ends tap_buffer

* RING AND ITS TAPS, loaded as in the core
Xring vctrl band5 band4 band3 band2 band1 band0 stby p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring
Xtap0 p0 tap0 vdd 0 tap_buffer
Xtap90 p90 tap90 vdd 0 tap_buffer
Xtap180 p180 tap180 vdd 0 tap_buffer
Xtap270 p270 tap270 vdd 0 tap_buffer
Cwire_tap0 tap0 0 12f       ; detector and prescaler inputs and wire, as in the core
Cwire_tap90 tap90 0 12f
Cwire_tap180 tap180 0 12f
Cwire_tap270 tap270 0 12f
Rduty p90 vdd {1e6/max(duty_pull, 1e-9)}
Cduty p90 0 {max(duty_load, 1e-6)*1e-15}

* OUTPUT GATES, open
Vgate gate_source 0 {vdd}
Rgate gate_source gate_en 1k
Xgate_i p0 gate_en gated_i vdd 0 outgate
Xgate_q p90 gate_en gated_q vdd 0 outgate
Xgate_ib p180 gate_en gated_ib vdd 0 outgate
Xgate_qb p270 gate_en gated_qb vdd 0 outgate

* TRIM CODES, each bit through 1 kOhm; the control block sets them between phases
Vti5 ti5_source 0 {vdd}
Vti4 ti4_source 0 0
Vti3 ti3_source 0 0
Vti2 ti2_source 0 0
Vti1 ti1_source 0 0
Vti0 ti0_source 0 0
Vtq5 tq5_source 0 {vdd}
Vtq4 tq4_source 0 0
Vtq3 tq3_source 0 0
Vtq2 tq2_source 0 0
Vtq1 tq1_source 0 0
Vtq0 tq0_source 0 0
Vtib5 tib5_source 0 {vdd}
Vtib4 tib4_source 0 0
Vtib3 tib3_source 0 0
Vtib2 tib2_source 0 0
Vtib1 tib1_source 0 0
Vtib0 tib0_source 0 0
Vtqb5 tqb5_source 0 {vdd}
Vtqb4 tqb4_source 0 0
Vtqb3 tqb3_source 0 0
Vtqb2 tqb2_source 0 0
Vtqb1 tqb1_source 0 0
Vtqb0 tqb0_source 0 0
Rti5 ti5_source ti5 1k
Rti4 ti4_source ti4 1k
Rti3 ti3_source ti3 1k
Rti2 ti2_source ti2 1k
Rti1 ti1_source ti1 1k
Rti0 ti0_source ti0 1k
Rtq5 tq5_source tq5 1k
Rtq4 tq4_source tq4 1k
Rtq3 tq3_source tq3 1k
Rtq2 tq2_source tq2 1k
Rtq1 tq1_source tq1 1k
Rtq0 tq0_source tq0 1k
Rtib5 tib5_source tib5 1k
Rtib4 tib4_source tib4 1k
Rtib3 tib3_source tib3 1k
Rtib2 tib2_source tib2 1k
Rtib1 tib1_source tib1 1k
Rtib0 tib0_source tib0 1k
Rtqb5 tqb5_source tqb5 1k
Rtqb4 tqb4_source tqb4 1k
Rtqb3 tqb3_source tqb3 1k
Rtqb2 tqb2_source tqb2 1k
Rtqb1 tqb1_source tqb1 1k
Rtqb0 tqb0_source tqb0 1k

* OUTPUT BUFFERS into 100 fF each
Xbuf_i gated_i ti5 ti4 ti3 ti2 ti1 ti0 ck_i vdd 0 outbuf
Xbuf_q gated_q tq5 tq4 tq3 tq2 tq1 tq0 ck_q vdd 0 outbuf
Xbuf_ib gated_ib tib5 tib4 tib3 tib2 tib1 tib0 ck_ib vdd 0 outbuf
Xbuf_qb gated_qb tqb5 tqb4 tqb3 tqb2 tqb1 tqb0 ck_qb vdd 0 outbuf
Cload_i ck_i 0 100f
Cload_q ck_q 0 100f
Cload_ib ck_ib 0 100f
Cload_qb ck_qb 0 100f

* DETECTOR CONTROLS through 1 kOhm
* Each phase holds six windows of two and a half cycles, tests 0, 1 and 2 in turn, each in both
* CHOP polarities. Phase B waits one window after its codes change, so it takes each test's
* polarities in the opposite order to phase A and a steady drift of qed's outputs cancels.
Vrst rst_source 0 pwl(0 {vdd} {5*period} {vdd} {5*period+20p} {vdd*offset_run})
Vchop chop_source 0 pulse(0 {vdd} {phase_a+window} 20p 20p {window-20p} {2*window})
Vsel0 sel0_source 0 pwl(0 0 {phase_a+2*window} 0 {phase_a+2*window+20p} {vdd} {phase_a+4*window} {vdd}
+ {phase_a+4*window+20p} 0 {phase_a+9*window} 0 {phase_a+9*window+20p} {vdd} {phase_a+11*window} {vdd}
+ {phase_a+11*window+20p} 0)
Vsel1 sel1_source 0 pwl(0 0 {phase_a+4*window} 0 {phase_a+4*window+20p} {vdd} {phase_a+7*window} {vdd}
+ {phase_a+7*window+20p} 0 {phase_a+11*window} 0 {phase_a+11*window+20p} {vdd})
Rrst rst_source rst 1k
Rchop chop_source chop 1k
Rsel0 sel0_source sel0 1k
Rsel1 sel1_source sel1 1k

* DETECTOR AND COMPARATOR
Xqed ck_i ck_q ck_ib ck_qb sel1 sel0 chop rst outp outn vdd 0 qed
Xcmp clk outp outn decision vdd 0 cmp
Cwire_decision decision 0 5f   ; logic synchroniser input and its wire

* COMPARATOR OFFSET STIMULUS
* Strobes every 1.6 ns while the force ramps OUTP from 16 mV below OUTN to 16 mV above it, at
* half the supply. Steps of 2 mV serve, because the offset moves the two polarities' codes
* apart and their mean stays.
.param strobes=16
.param strobe_period=1.6n
.param ramp={strobes*strobe_period}
Vclk clk_source 0 pulse(0 {vdd*offset_run} 1.5n 20p 20p 0.7n {strobe_period})
Rclk clk_source clk 1k
Vforce_p force_p 0 pwl(0 {vdd/2-16m} {1.5n+ramp} {vdd/2+16m})
Vforce_n force_n 0 {vdd/2}
Rforce_p force_p outp {10+(1-offset_run)*1e12}
Rforce_n force_n outn {10+(1-offset_run)*1e12}

.options method=trap reltol=1e-4
.save v(vdd) v(ck_i) v(ck_q) v(ck_ib) v(ck_qb) v(xqed.side_a) v(xqed.side_b) v(outp) v(outn) v(decision) v(force_p) v(force_n)

.control
set num_threads=1
let cycle = 1.6e-9
let start_a = 7*cycle
let window = 2.5*cycle
let strobe_count = 16

* WORK VECTORS, made before the first analysis
let offsets = vector(2)*0
let flips = vector(2)*0
let edges = vector(12)*0
let periods = vector(3)*0
let spacing_worst = vector(3)*0
let duty = vector(4)*0
let sides = vector(12)*0
let codes_b = vector(4)*0
let codes_b[0] = 32
let codes_b[1] = 16
let codes_b[2] = 48
let codes_b[3] = 48
let codes = vector(4)*0 + 32
let gains = vector(6)*0
let qed_offsets = vector(6)*0
let limits = 0
let ripple = 0
let vdd_value = 1.8
let half = 0.9

* COMPARATOR OFFSET
* The offset is the force's OUTP - OUTN at the first strobe that decides high, less half a step.
alterparam offset_run = 1
reset
let t_stop = 1.5n + strobe_count*1.6n
tran 20p $&t_stop 0 100p
let vdd_value = v(vdd)[0]
let half = vdd_value/2
let forced = v(force_p) - v(force_n)
let level = 0
while level < 1
  let flips[level] = 0
  let offsets[level] = 1
  let previous = -1
  let strobe = 0
  while strobe < strobe_count
    let t_strobe = 1.5n + strobe*1.6n
    let t_read = t_strobe + 1.2n
    meas tran out find v(decision) at=$&t_read
    meas tran difference find forced at=$&t_strobe
    let high = out gt half
    if high
      if previous = 0
        let flips[level] = flips[level] + 1
      end
      if offsets[level] = 1
        let offsets[level] = difference - 1e-3
      end
    end
    let previous = high
    let strobe = strobe + 1
  end
  let level = level + 1
end
destroy all

* EDGES, SIDES AND TRIM
* qed's averages take about 150 ns to settle, so the deck does not wait for them. Their DC gain is
* one, so each settled output is the mean of its side ahead of the RC sections, read over the
* last two cycles of each window. qed's difference is linear in the tested interval's excess,
* so phases A (every code 32) and B (IB 48, Q 16, QB 48) give each test's gain and offset in both
* CHOP polarities, and the buffers' edges give each trimmed buffer's step. The comparator decides
* high where the settled difference passes its offset, so each halving search ends on the last
* code before the edge reads late, and the mean of the two polarities is kept, rounded up, as the
* logic does. Ripple at the strobe (printed) is left out. Phase C sets those codes and reads the
* edges again.
alterparam offset_run = 0
reset
let start_b = start_a + 6*window
let start_c = start_a + 13*window
let starts = vector(3)*0
let starts[0] = start_a
let starts[1] = start_b
let starts[2] = start_c
let window_starts = vector(2)*0
let window_starts[0] = start_a
let window_starts[1] = start_a + 7*window
let t_stop = start_c + 5.5*cycle
stop when time > $&start_b
tran 16p $&t_stop 0 16p
delete all
foreach bit 5 4 3 2 1 0
  let level = vdd_value*(floor(codes_b[1]/2^$bit) - 2*floor(codes_b[1]/2^($bit+1)))
  alter vtq$bit dc = $&level
  let level = vdd_value*(floor(codes_b[2]/2^$bit) - 2*floor(codes_b[2]/2^($bit+1)))
  alter vtib$bit dc = $&level
  let level = vdd_value*(floor(codes_b[3]/2^$bit) - 2*floor(codes_b[3]/2^($bit+1)))
  alter vtqb$bit dc = $&level
end
stop when time > $&start_c
resume
delete all

* PHASE FIGURES
* Mean edges of Q, IB and QB after I's, the period and the worst spacing over the phase's cycles
let phase = 0
while phase < 2
  let t_from = starts[phase] + cycle
  let cycles = 13
  let sum_q = 0
  let sum_ib = 0
  let sum_qb = 0
  let n = 0
  let t = t_from
  meas tran first_i when v(ck_i)=$&half rise=1 td=$&t
  let edge_i = first_i
  while n < cycles
    meas tran edge_q when v(ck_q)=$&half rise=1 td=$&edge_i
    meas tran edge_ib when v(ck_ib)=$&half rise=1 td=$&edge_q
    meas tran edge_qb when v(ck_qb)=$&half rise=1 td=$&edge_ib
    meas tran next_i when v(ck_i)=$&half rise=1 td=$&edge_qb
    let sum_q = sum_q + edge_q - edge_i
    let sum_ib = sum_ib + edge_ib - edge_i
    let sum_qb = sum_qb + edge_qb - edge_i
    let edge_i = next_i
    let n = n + 1
  end
  let periods[phase] = (edge_i - first_i)/cycles
  let edges[4*phase+1] = sum_q/cycles
  let edges[4*phase+2] = sum_ib/cycles
  let edges[4*phase+3] = sum_qb/cycles

  * side means, one window a test and CHOP
  let sides_now = v(xqed.side_a) - v(xqed.side_b)
  let w = 0
  while w < 6
    let w_from = window_starts[phase] + w*window + 0.5*cycle
    let w_to = w_from + 2*cycle
    meas tran side_mean avg sides_now from=$&w_from to=$&w_to
    let sides[6*phase+w] = side_mean
    let w = w + 1
  end
  let phase = phase + 1
end

* duty of each output in phase A, and qed's ripple on test 0 as the model bench reads it
let k = 0
foreach output ck_i ck_q ck_ib ck_qb
  let t_from = start_a + cycle
  let t_to = t_from + 13*cycle
  let high_$output = v($output) gt half
  meas tran high_time integ high_$output from=$&t_from to=$&t_to
  let duty[k] = high_time/(t_to - t_from)
  let k = k + 1
end
let t_ripple = start_a + 0.5*cycle
let t_to = t_ripple + 2*cycle
let outputs = v(outp) - v(outn)
meas tran first avg outputs from=$&t_ripple to=$&t_ripple+cycle
meas tran second avg outputs from=$&t_ripple+cycle to=$&t_to
let slope = (second - first)/cycle
let detrended = outputs - slope*(time - t_ripple - cycle)
meas tran ripple_high max detrended from=$&t_ripple to=$&t_to
meas tran ripple_low min detrended from=$&t_ripple to=$&t_to
let ripple = (ripple_high - ripple_low)/2

* EXCESS OF EACH TEST, from the mean edges
* test 0: I to IB against half a period; 1: I to Q against Q to IB; 2: Q to QB against half a period
let excess = vector(6)*0
let phase = 0
while phase < 2
  let period_now = periods[phase]
  let edge_q = edges[4*phase+1]
  let edge_ib = edges[4*phase+2]
  let edge_qb = edges[4*phase+3]
  let excess[3*phase] = 2*edge_ib - period_now
  let excess[3*phase+1] = 2*edge_q - edge_ib
  let excess[3*phase+2] = 2*(edge_qb - edge_q) - period_now
  let phase = phase + 1
end

* GAIN AND OFFSET OF EACH TEST AND POLARITY
* A test's gain is common to its two polarities, with opposite signs, so the drift between the
* phases cancels; each polarity's offset is the mean of the two phases'.
let test = 0
while test < 3
  let w = 2*test
  let change = (sides[7+w] - sides[w]) - (sides[6+w] - sides[1+w])
  let gains[w] = change/(2*(excess[3+test] - excess[test]))
  let gains[w+1] = -gains[w]
  let qed_offsets[w] = (sides[w] + sides[7+w])/2 - gains[w]*(excess[test] + excess[3+test])/2
  let qed_offsets[w+1] = (sides[w+1] + sides[6+w])/2 - gains[w+1]*(excess[test] + excess[3+test])/2
  let test = test + 1
end

* STEP OF EACH TRIMMED BUFFER, from its edge after I's
let steps = vector(4)*0
let k = 1
while k < 4
  let steps[k] = (edges[4+k] - edges[k])/(codes_b[k] - 32)
  let k = k + 1
end

* HALVING SEARCHES, IB, then Q with IB trimmed, then QB with Q trimmed
* The edge reads late where the comparator decides high with CHOP low, or low with CHOP high.
let trimmed = vector(4)*0
let trimmed[0] = 2
let trimmed[1] = 1
let trimmed[2] = 3
let order = 0
while order < 3
  let k = trimmed[order]
  let test = order
  let finals = vector(2)*0
  let chop = 0
  while chop < 2
    let w = 2*test + chop
    let threshold = offsets[0]
    let final = 63
    let code = 63
    while code ge 0
      let period_now = periods[0]
      let edge_q = edges[1] + steps[1]*(codes[1] - 32)
      let edge_ib = edges[2] + steps[2]*(codes[2] - 32)
      let edge_qb = edges[3] + steps[3]*(codes[3] - 32)
      if k = 1
        let edge_q = edges[1] + steps[1]*(code - 32)
      end
      if k = 2
        let edge_ib = edges[2] + steps[2]*(code - 32)
      end
      if k = 3
        let edge_qb = edges[3] + steps[3]*(code - 32)
      end
      let excess_now = 2*edge_ib - period_now
      if test = 1
        let excess_now = 2*edge_q - edge_ib
      end
      if test = 2
        let excess_now = 2*(edge_qb - edge_q) - period_now
      end
      let difference = gains[w]*excess_now + qed_offsets[w]
      let high = difference gt threshold
      let late = high
      if chop = 1
        let late = 1 - high
      end
      if late
        let final = code - 1
      end
      let code = code - 1
    end
    if final lt 0
      let final = 0
    end
    if final = 0 | final = 63
      let limits = limits + 1
    end
    let finals[chop] = final
    let chop = chop + 1
  end
  let codes[k] = floor((finals[0] + finals[1] + 1)/2)
  let order = order + 1
end

* PHASE C, the trimmed codes
let level = 0
foreach bit 5 4 3 2 1 0
  let level = vdd_value*(floor(codes[1]/2^$bit) - 2*floor(codes[1]/2^($bit+1)))
  alter vtq$bit dc = $&level
  let level = vdd_value*(floor(codes[2]/2^$bit) - 2*floor(codes[2]/2^($bit+1)))
  alter vtib$bit dc = $&level
  let level = vdd_value*(floor(codes[3]/2^$bit) - 2*floor(codes[3]/2^($bit+1)))
  alter vtqb$bit dc = $&level
end
resume

* SPACING BEFORE AND AFTER TRIM
* Each cycle's four spacings from a quarter of I's period, averaged over the phase's cycles
let phase = 0
while phase < 3
  let t_from = starts[phase] + cycle
  let cycles = 13
  if phase = 2
    let cycles = 3
  end
  let sums = vector(4)*0
  meas tran first_i when v(ck_i)=$&half rise=1 td=$&t_from
  let edge_i = first_i
  let n = 0
  while n < cycles
    meas tran edge_q when v(ck_q)=$&half rise=1 td=$&edge_i
    meas tran edge_ib when v(ck_ib)=$&half rise=1 td=$&edge_q
    meas tran edge_qb when v(ck_qb)=$&half rise=1 td=$&edge_ib
    meas tran next_i when v(ck_i)=$&half rise=1 td=$&edge_qb
    let sums[0] = sums[0] + edge_q - edge_i
    let sums[1] = sums[1] + edge_ib - edge_q
    let sums[2] = sums[2] + edge_qb - edge_ib
    let sums[3] = sums[3] + next_i - edge_qb
    let edge_i = next_i
    let n = n + 1
  end
  let period_now = (edge_i - first_i)/cycles
  let periods[phase] = period_now
  let errors = abs(sums/cycles - period_now/4)/period_now*360
  let spacing_worst[phase] = vecmax(errors)
  let phase = phase + 1
end

let spacing_err_untrimmed_deg = spacing_worst[0]
let spacing_err_deg = spacing_worst[2]
let frequency_mhz = 1e-6/periods[0]
let cmp_offset_mv = offsets[0]*1e3
let cmp_flips = flips[0]
let trim_lsb_ps = mean(steps[1,3])*1e12
print sides excess gains qed_offsets steps
let qed_gain_mv_per_ps = mean(abs(gains))*1e-9
let qed_ripple_mv = ripple*1e3
let qed_offset_mv = vecmax(abs(qed_offsets))*1e3
let duty_skew_pct = vecmax(abs(duty - duty[0]))*100
let trim_limits = limits
let code_i = codes[0]
let code_q = codes[1]
let code_ib = codes[2]
let code_qb = codes[3]
echo "spacing_err_untrimmed_deg = $&spacing_err_untrimmed_deg"
echo "spacing_err_deg = $&spacing_err_deg"
echo "code_i = $&code_i"
echo "code_q = $&code_q"
echo "code_ib = $&code_ib"
echo "code_qb = $&code_qb"
echo "trim_limits = $&trim_limits"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_flips = $&cmp_flips"
echo "trim_lsb_ps = $&trim_lsb_ps"
echo "qed_gain_mv_per_ps = $&qed_gain_mv_per_ps"
echo "qed_offset_mv = $&qed_offset_mv"
echo "qed_ripple_mv = $&qed_ripple_mv"
echo "duty_skew_pct = $&duty_skew_pct"
echo "frequency_mhz = $&frequency_mhz"
.endc
.end
