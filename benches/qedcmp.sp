edge-spacing detector and comparator bench

.param period=1.6n
.param cycles=48
.param segment={(cycles+6)*period}
.param skew=3p
.param run=0
.param edge_time=20p

* SUPPLIES
Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* FOUR PHASES, 625 MHz, through 1 kOhm into bench inverter pairs loaded as the buffers are
* IB is late by the skew s, Q by 1.5 s and QB by 0.5 s, so the tested edge of every test is
* s off its place in one run: tests 0 and 1 read +s, tests 2 and 3 read -s.
.subckt phase_driver src out vdd
Rsrc src in 1k
Xa_n mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_n out mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cload out 0 100f
.ends phase_driver
Vi i_src 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
Vq q_src 0 pulse(0 {vdd} {3*period/4+1.5*skew} 40p 40p {period/2-40p} {period})
Vib ib_src 0 pulse(0 {vdd} {period+skew} 40p 40p {period/2-40p} {period})
Vqb qb_src 0 pulse(0 {vdd} {period/4+0.5*skew} 40p 40p {period/2-40p} {period})
Xdrv_i i_src i vdd phase_driver
Xdrv_q q_src q vdd phase_driver
Xdrv_ib ib_src ib vdd phase_driver
Xdrv_qb qb_src qb vdd phase_driver

* CONTROLS FROM THE LOGIC, through 1 kOhm
* One segment a test. RST falls 4.5 cycles into it plus a phase of I that moves by an
* eighth of a cycle from segment to segment and run to run, so each of eight phases is
* met twice. SEL and CHOP move while RST is high; CLK strobes a fixed count of cycles
* after the latest release and falls inside the next segment's reset.
.param phase0={run*2}
.param phase1={run*2+1-8*floor((run*2+1)/8)}
.param phase2={run*2+2-8*floor((run*2+2)/8)}
.param phase3={run*2+3-8*floor((run*2+3)/8)}
.param release0={4.5*period+phase0*period/8}
.param release1={segment+4.5*period+phase1*period/8}
.param release2={2*segment+4.5*period+phase2*period/8}
.param release3={3*segment+4.5*period+phase3*period/8}
Vrst rst_src 0 pwl(0 {vdd} {release0} {vdd} {release0+edge_time} 0
+ {segment} 0 {segment+edge_time} {vdd} {release1} {vdd} {release1+edge_time} 0
+ {2*segment} 0 {2*segment+edge_time} {vdd} {release2} {vdd} {release2+edge_time} 0
+ {3*segment} 0 {3*segment+edge_time} {vdd} {release3} {vdd} {release3+edge_time} 0)
Vsel0 sel0_src 0 pulse(0 {vdd} {segment+period} {edge_time} {edge_time} {segment} {2*segment})
Vsel1 sel1_src 0 pulse(0 {vdd} {2*segment+period} {edge_time} {edge_time} {2*segment} {4*segment})
Vchop chop_src 0 pulse({vdd*(run-2*floor(run/2))} {vdd*(1-run+2*floor(run/2))} {segment+period} {edge_time} {edge_time} {segment} {2*segment})
Vclk clk_src 0 pulse(0 {vdd} {(cycles+5.5)*period} {edge_time} {edge_time} 4n {segment})
Rrst rst_src rst 1k
Rsel1 sel1_src sel1 1k
Rsel0 sel0_src sel0 1k
Rchop chop_src chop 1k
Rclk clk_src clk 1k

* DETECTOR AND COMPARATOR
Xqed i q ib qb sel1 sel0 chop rst outp outn vdet 0 qed
Xcmp clk outp outn decision vdet 0 cmp

.options method=trap reltol=1e-4
.control
set num_threads=1
let skews = vector(4)
let skews[0] = 3e-12
let skews[1] = -3e-12
let skews[2] = 10e-12
let skews[3] = -10e-12
let reads = vector(4)
let reads[0] = 1
let reads[1] = 1
let reads[2] = -1
let reads[3] = -1
let cycle = 1.6e-9
let count = 48
let seg = (count+6)*cycle
let wrong_signs = 0
let wrong_signs_3ps = 0
let wrong_signs_10ps = 0
let decisions = 0
let cycles_needed = 0
let power_uw = 0
let corrected = vector(16)

* ONE RUN A SKEW
let r = 0
while r < 4
  let s = skews[r]
  alterparam skew = $&s
  alterparam run = $&r
  reset
  let t_stop = 4*seg + 3*cycle
  tran 20p $&t_stop
  let vdd_value = v(vdd)[0]
  let diff = v(outp) - v(outn)

* ONE SEGMENT A TEST
  let k = 0
  while k < 4
    let phase = 2*r + k - 8*floor((2*r + k)/8)
    let chop = r + k - 2*floor((r + k)/2)
    let expect = reads[k]*(2*(s gt 0) - 1)*(1 - 2*chop)
    let t_release = k*seg + 4.5*cycle + phase*cycle/8
    let t_strobe = k*seg + (count+5.5)*cycle
    let t_read = t_strobe + 2.5e-9
    meas tran final find diff at=$&t_strobe
    meas tran level find v(decision) at=$&t_read
    let decided = 2*(level gt vdd_value/2) - 1
    let decisions = decisions + 1
    if decided*expect < 0
      let wrong_signs = wrong_signs + 1
      if abs(s) < 5e-12
        let wrong_signs_3ps = wrong_signs_3ps + 1
      else
        let wrong_signs_10ps = wrong_signs_10ps + 1
      end
    end
    let corrected[4*r+k] = final*(1 - 2*chop)

*   Cycles until the average passes the level that a 1.4 ps error would settle to
    if abs(s) < 5e-12
      let target = abs(final)*1.4/3
      let window = (time gt t_release) * (time lt t_strobe)
      let short = window * ((diff*expect) lt target)
      let t_last = vecmax(short*time)
      let needed = (t_last - t_release)/cycle
      if final*expect lt target
        let needed = count
      end
      if needed > cycles_needed
        let cycles_needed = needed
      end
    end
    let k = k + 1
  end

* POWER WHILE RUNNING, first segment
  let t_from = 10*cycle
  let t_to = 50*cycle
  meas tran charge integ i(vdet) from=$&t_from to=$&t_to
  let power = -charge*vdd_value/(t_to - t_from)*1e6
  if power > power_uw
    let power_uw = power
  end
  let r = r + 1
end

* DETECTOR FIGURES, from the chop-corrected averages at the strobe
let gain_mv_per_ps = 0
let offset_worst_ps = 0
let k = 0
while k < 4
  let up = corrected[8+k]*reads[k]
  let down = corrected[12+k]*reads[k]
  let gain = (up - down)/20*1e3
  let offset = (corrected[k] + corrected[4+k])*reads[k]/2/gain*1e3
  if k = 0
    let gain_mv_per_ps = gain
  end
  if abs(offset) > abs(offset_worst_ps)
    let offset_worst_ps = offset
  end
  let k = k + 1
end

echo "wrong_signs = $&wrong_signs"
echo "wrong_signs_3ps = $&wrong_signs_3ps"
echo "wrong_signs_10ps = $&wrong_signs_10ps"
echo "decisions = $&decisions"
echo "cycles_needed = $&cycles_needed"
echo "strobe_cycles = $&count"
echo "gain_mv_per_ps = $&gain_mv_per_ps"
echo "offset_worst_ps = $&offset_worst_ps"
echo "power_uw = $&power_uw"
.endc
.end
