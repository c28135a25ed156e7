model_qed: edge-spacing detector gain, ripple and offset on test 0 for the loop model

.param period=1.6n
.param skew=10p

* SUPPLIES
Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* FOUR PHASES, 625 MHz, through 1 kOhm into bench inverter pairs loaded as the buffers are
* IB is late by the skew, so test 0 reads I to IB longer than IB to I by twice the skew.
.subckt phase_driver src out vdd
Rsrc src in 1k
Xa_n mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_n out mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cload out 0 100f
.ends phase_driver
Vi i_src 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
Vq q_src 0 pulse(0 {vdd} {3*period/4} 40p 40p {period/2-40p} {period})
Vib ib_src 0 pulse(0 {vdd} {period+skew} 40p 40p {period/2-40p} {period})
Vqb qb_src 0 pulse(0 {vdd} {period/4} 40p 40p {period/2-40p} {period})
Xdrv_i i_src i vdd phase_driver
Xdrv_q q_src q vdd phase_driver
Xdrv_ib ib_src ib vdd phase_driver
Xdrv_qb qb_src qb vdd phase_driver

* CONTROLS, test 0 without chop; RST released 4.5 cycles in
Vrst rst_src 0 pwl(0 {vdd} {4.5*period} {vdd} {4.5*period+20p} 0)
Vsel sel_src 0 0
Rrst rst_src rst 1k
Rsel1 sel_src sel1 1k
Rsel0 sel_src sel0 1k
Rchop sel_src chop 1k

* DETECTOR, loaded by the comparator
Xqed i q ib qb sel1 sel0 chop rst outp outn vdet 0 qed
Vclk clk_src 0 0
Rclk clk_src clk 1k
Xcmp clk outp outn decision vdet 0 cmp

.options method=trap
.save v(xqed.side_a) v(xqed.side_b) v(outp) v(outn)    ; what the measures read
.control
set num_threads=1
setplot const
* Both averaging sections have unity gain at DC, so the settled output difference is the
* mean of side A minus side B; it is read over four cycles from the third after release,
* so the 15 ns poles need not settle. The ripple is read at the outputs over the last two
* cycles, less the drift of their mean.
let cycle = 1.6e-9
let t_from = (4.5 + 3)*cycle
let t_to = t_from + 4*cycle
let t_ripple = t_to - 2*cycle
let finals = vector(2)
let ripples = vector(2)
let run = 0
foreach skew 10e-12 -10e-12
  alterparam skew = $skew
  reset
  tran 20p $&t_to
  let sides = v(xqed.side_a) - v(xqed.side_b)
  let diff = v(outp) - v(outn)
  meas tran mean avg sides from=$&t_from to=$&t_to
  meas tran first avg diff from=$&t_ripple to=$&t_ripple+cycle
  meas tran second avg diff from=$&t_ripple+cycle to=$&t_to
  let slope = (second - first)/cycle
  let detrended = diff - slope*(time - t_ripple - cycle)
  meas tran high max detrended from=$&t_ripple to=$&t_to
  meas tran low min detrended from=$&t_ripple to=$&t_to
  let finals[run] = mean
  let ripples[run] = (high - low)/2
  let run = run + 1
  destroy all
end
* test 0's excess is twice the skew, so the two runs differ by an excess of 40 ps
let gain = (finals[0] - finals[1])/40e-12
let offset = (finals[0] + finals[1])/2
let ripple = vecmax(ripples)
echo "name value" > model_qed.txt
echo "qed_gain_v_per_s $&gain" >> model_qed.txt
echo "qed_ripple_v $&ripple" >> model_qed.txt
echo "qed_offset_v $&offset" >> model_qed.txt
.endc
.end
