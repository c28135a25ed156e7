stuck: pump charge with the reference stuck high or stopped low, disarmed

* SUPPLY
Vdd vdd 0 {vdd}

* BENCH DRIVER, as the core's clock buffer, through 1 kOhm
.subckt bench_driver IN OUT VDD VSS
Rin IN in_r 1k
xp1 mid in_r VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in_r VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwire_mid mid VSS 1f
.ends bench_driver

* PRESCALER BUFFER INPUT, the other load on REF and FB in the core
.subckt bench_buffer_input IN VDD VSS
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cmid mid VSS 3f                   ; its second stage
.ends bench_buffer_input

* CLOCKS, 60 ps edges; the control block writes each cycle's edges
Vref ref_src 0 pwl(0 0 1 0)
Vfb fb_src 0 pwl(0 0 1 0)
Vfb270 fb270_src 0 pwl(0 0 1 0)
xref_drv ref_src ref vdd 0 bench_driver
xfb_drv fb_src fb vdd 0 bench_driver
xfb270_drv fb270_src fb270 vdd 0 bench_driver
xref_load ref vdd 0 bench_buffer_input
xfb_load fb vdd 0 bench_buffer_input
Cwire_ref ref 0 8f                ; wire estimate: reference pin to detector and prescaler
Cwire_fb fb 0 8f                  ; wire estimate: ring edge to detector and prescaler
Cwire_fb270 fb270 0 8f            ; wire estimate: ring edge to hold latch

* CONTROLS through 1 kOhm, ICP code 4, ARM low
Vicp2 icp2_src 0 {vdd}
Vicp1 icp1_src 0 0
Vicp0 icp0_src 0 0
Vfreeze freeze_src 0 0
Varm arm_src 0 0
Vclr clr_src 0 pwl(0 {vdd} 1 {vdd})
Ricp2 icp2_src icp2 1k
Ricp1 icp1_src icp1 1k
Ricp0 icp0_src icp0 1k
Rfreeze freeze_src freeze 1k
Rarm arm_src arm 1k
Rclr clr_src clr 1k

* PUMP BIAS AND CONTROL VOLTAGE
Vstby stby_src 0 0
Rstby stby_src stby 1k
xbias stby ibias vpreset vdd 0 bias
Cpreset vpreset 0 50f             ; search switch and its wire
Cwire_ibias ibias 0 20f           ; route from the bias block
Vctrl vctrl 0 0.85

* DEVICE UNDER TEST
xdut ref fb fb270 icp2 icp1 icp0 ibias freeze arm clr vctrl hold vdd 0 pfd_cp
Chold hold 0 5f                   ; logic synchroniser input and its wire

.option chgtol=1e-16 klu reltol=3e-3
.save v(vdd) i(vctrl) v(ref) v(hold)

.control
set num_threads=1

* Two transients, each with its own clocks. Cycle k has REF rising at start + k T and FB at the
* same time; FB270 follows FB by three quarters of a period. CLR is high for the first half cycle.
*   1  625 MHz, disarmed, REF rising for the fourth time and staying high: charge over the 20
*      cycles after that one
*   2  625 MHz, disarmed, REF stopped low after three cycles: charge over the next 100 ns
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let period = 1.6e-9
let edge = 60e-12
let start = 1e-9

foreach case 1 2
  if $case = 1
    let cycles = 24
    let ref_cycles = 4
  end
  if $case = 2
    let cycles = 67
    let ref_cycles = 3
  end
  let width = period/2 - edge
  let finish = start + cycles * period

  * EDGES
  let ref_pwl = vector(8 * ref_cycles + 2) * 0
  let fb_pwl = vector(8 * cycles + 2) * 0
  let fb270_pwl = vector(8 * cycles + 2) * 0
  let cycle = 0
  while cycle lt cycles
    let rise_ref = start + cycle * period
    let rise_fb = rise_ref
    let rise_fb270 = rise_fb + 0.75 * period
    let base = 8 * cycle + 2
    if cycle lt ref_cycles
      let ref_pwl[base] = rise_ref
      let ref_pwl[base + 2] = rise_ref + edge
      let ref_pwl[base + 3] = $supply
      let ref_pwl[base + 4] = rise_ref + edge + width
      let ref_pwl[base + 5] = $supply
      let ref_pwl[base + 6] = rise_ref + 2 * edge + width
      if $case = 1
        if cycle = ref_cycles - 1
          let ref_pwl[base + 4] = finish
          let ref_pwl[base + 6] = finish + edge
          let ref_pwl[base + 7] = $supply
        end
      end
    end
    let fb_pwl[base] = rise_fb
    let fb_pwl[base + 2] = rise_fb + edge
    let fb_pwl[base + 3] = $supply
    let fb_pwl[base + 4] = rise_fb + edge + width
    let fb_pwl[base + 5] = $supply
    let fb_pwl[base + 6] = rise_fb + 2 * edge + width
    let fb270_pwl[base] = rise_fb270
    let fb270_pwl[base + 2] = rise_fb270 + edge
    let fb270_pwl[base + 3] = $supply
    let fb270_pwl[base + 4] = rise_fb270 + edge + width
    let fb270_pwl[base + 5] = $supply
    let fb270_pwl[base + 6] = rise_fb270 + 2 * edge + width
    let cycle = cycle + 1
  end

  * CLR through the first half cycle
  let clr_pwl = vector(6) * 0
  let clr_pwl[1] = $supply
  let clr_pwl[2] = start + period / 2
  let clr_pwl[3] = $supply
  let clr_pwl[4] = start + period / 2 + edge
  alter @vref[pwl] = ref_pwl
  alter @vfb[pwl] = fb_pwl
  alter @vfb270[pwl] = fb270_pwl
  alter @vclr[pwl] = clr_pwl

  tran 10p $&finish

  if $case = 1
    let from = start + ref_cycles * period - 650e-12
    let to = from + 20 * period
    meas tran charge integ i(vctrl) from=$&from to=$&to
    let charge_fc = charge * 1e15
    set stuck_high_fc = "$&charge_fc"
  end
  if $case = 2
    let from = start + ref_cycles * period - 650e-12
    let to = from + 100e-9
    meas tran charge integ i(vctrl) from=$&from to=$&to
    let charge_fc = charge * 1e15
    set stuck_low_fc = "$&charge_fc"
  end
  destroy all
end

echo "stuck_high_fc = $stuck_high_fc"
echo "stuck_low_fc = $stuck_low_fc"
.endc

.end
