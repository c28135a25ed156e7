edge-spacing detector and comparator bench

.param period=1.6n
.param cycles=48
.param segment={(cycles+6)*period}
.param run=2
.param test=0
.param skew={(1-2*(run-2*floor(run/2)))*(3p+7p*floor(run/2))}
.param edge_time=20p

* RUN AND TEST
* One test of one run a simulation, so that each finishes in a few minutes: runs 0 and 1 skew by
* +3 and -3 ps, runs 2 and 3 by +10 and -10 ps (signoff sim ... qedcmp --at run=N --at test=K).
* The control block reads both from these resistors.
Rrun run_number 0 {1+run}
Rtest test_number 0 {1+test}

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
* RST falls 4.5 cycles in plus a phase of I that moves by an eighth of a cycle from test to test
* and run to run, so that runs 0 and 2 meet each of the eight phases once and the four runs
* twice. SEL and CHOP are set while RST is high; CLK strobes a fixed count of cycles later.
.param phase={2*run+test-8*floor((2*run+test)/8)}
.param release={4.5*period+phase*period/8}
Vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release+edge_time} 0)
Vsel0 sel0_src 0 {vdd*(test-2*floor(test/2))}
Vsel1 sel1_src 0 {vdd*floor(test/2)}
Vchop chop_src 0 {vdd*(run+test-2*floor((run+test)/2))}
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
.save v(vdd) v(outp) v(outn) v(decision) i(vdet)    ; what the measures read
.control
set num_threads=1
let reads = vector(4)
let reads[0] = 1
let reads[1] = 1
let reads[2] = -1
let reads[3] = -1
let cycle = 1.6e-9
let count = 48
let seg = (count+6)*cycle
let r = @rrun[resistance] - 1
let k = @rtest[resistance] - 1
let s = (1 - 2*(r - 2*floor(r/2)))*(3e-12 + 7e-12*floor(r/2))
let wrong_signs = 0
let cycles_needed = 0

let t_stop = seg + 3*cycle
tran 20p $&t_stop
let vdd_value = v(vdd)[0]
let diff = v(outp) - v(outn)

* DECISION
let phase = 2*r + k - 8*floor((2*r + k)/8)
let chop = r + k - 2*floor((r + k)/2)
let expect = reads[k]*(2*(s gt 0) - 1)*(1 - 2*chop)
let t_release = 4.5*cycle + phase*cycle/8
let t_strobe = (count+5.5)*cycle
let t_read = t_strobe + 2.5e-9
meas tran final find diff at=$&t_strobe
meas tran level find v(decision) at=$&t_read
let decided = 2*(level gt vdd_value/2) - 1
if decided*expect < 0
  let wrong_signs = 1
end

* Cycles until the average passes the level that a 1.4 ps error would settle to
if abs(s) < 5e-12
  let target = abs(final)*1.4/3
  let window = (time gt t_release) * (time lt t_strobe)
  let short = window * ((diff*expect) lt target)
  let t_last = vecmax(short*time)
  let cycles_needed = (t_last - t_release)/cycle
  if final*expect lt target
    let cycles_needed = count
  end
end

* POWER WHILE RUNNING
let t_from = 10*cycle
let t_to = 50*cycle
meas tran charge integ i(vdet) from=$&t_from to=$&t_to
let power_uw = -charge*vdd_value/(t_to - t_from)*1e6

* READING, the chop-corrected average at the strobe, signed so that the tested edge is late for a
* positive skew; runs 2 and 3 together give the gain and offset
let reading_mv = final*(1 - 2*chop)*reads[k]*1e3
let skew_ps = s*1e12
let release_phase = phase

echo "skew_ps = $&skew_ps"
echo "test = $&k"
echo "release_phase = $&release_phase"
echo "wrong_signs = $&wrong_signs"
echo "cycles_needed = $&cycles_needed"
echo "strobe_cycles = $&count"
echo "reading_mv = $&reading_mv"
echo "power_uw = $&power_uw"
.endc
.end
