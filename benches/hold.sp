hold: false HOLD and pump stop on a missing reference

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

* CONTROLS through 1 kOhm, ICP code 4
Vicp2 icp2_src 0 {vdd}
Vicp1 icp1_src 0 0
Vicp0 icp0_src 0 0
Vfreeze freeze_src 0 0
Varm arm_src 0 {vdd}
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
xdut ref fb fb270 icp2 icp1 icp0 ibias freeze arm clr vctrl hold vdd vdd 0 pfd_cp
Chold hold 0 5f                   ; logic synchroniser input and its wire

.option chgtol=1e-16 klu reltol=3e-3
.save v(vdd) i(vctrl) v(ref) v(hold)

.control
set num_threads=1

* Four transients, each with its own clocks. Cycle k has REF rising at start + k T and FB phi
* after it; FB270 follows FB by three quarters of a period. CLR is high through the first cycle.
*   1-3  800 MHz, armed, REF at 30, 50 and 70% duty, FB leading by 350 to 450 ps in 5 ps steps,
*        two cycles a phase, CLR pulsed at each step: the phases at which HOLD rose, all three
*        counted
*   4    500 MHz, armed, REF stopped low after four cycles: first missing REF edge to the end of
*        the pump current (10% of the DN current)
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let edge = 60e-12
let start = 1e-9
set hold_false = 0

foreach case 1 2 3 4
  let duty = 0.5
  if $case lt 4
    let duty = 0.1 + 0.2 * $case
    let period = 1.25e-9
    let phases = 21
    let hold_cycles = 2
    let cycles = 2 + phases * hold_cycles
    let ref_cycles = cycles
  end
  if $case = 4
    let period = 2e-9
    let phases = 1
    let hold_cycles = 1
    let cycles = 8
    let ref_cycles = 4
  end
  let width = period/2 - edge
  let ref_width = duty * period - edge
  let finish = start + cycles * period

  * EDGES
  let ref_pwl = vector(8 * ref_cycles + 2) * 0
  let fb_pwl = vector(8 * cycles + 2) * 0
  let fb270_pwl = vector(8 * cycles + 2) * 0
  let clr_pwl = vector(8 * phases - 2) * 0
  let clr_pwl[1] = $supply
  let cycle = 0
  while cycle lt cycles
    let phi = 0
    if $case lt 4
      let slot = floor((cycle - 2) / hold_cycles)
      if slot lt 0
        let slot = 0
      end
      let phi = (-350 - 5 * slot) * 1e-12
    end
    let rise_ref = start + cycle * period
    let rise_fb = rise_ref + phi
    let rise_fb270 = rise_fb + 0.75 * period
    let base = 8 * cycle + 2
    if cycle lt ref_cycles
      let ref_pwl[base] = rise_ref
      let ref_pwl[base + 2] = rise_ref + edge
      let ref_pwl[base + 3] = $supply
      let ref_pwl[base + 4] = rise_ref + edge + ref_width
      let ref_pwl[base + 5] = $supply
      let ref_pwl[base + 6] = rise_ref + 2 * edge + ref_width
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

  * CLR through the first cycle, and in cases 1 to 3 for 150 ps at each step, half a period
  * before REF
  let clr_pwl[2] = start + period - period / 2
  let clr_pwl[3] = $supply
  let clr_pwl[4] = start + period - period / 2 + edge
  let slot = 1
  while slot lt phases
    let base = 8 * slot - 2
    let clr_start = start + (2 + slot * hold_cycles) * period - period / 2
    let clr_pwl[base] = clr_start
    let clr_pwl[base + 2] = clr_start + edge
    let clr_pwl[base + 3] = $supply
    let clr_pwl[base + 4] = clr_start + edge + 150e-12
    let clr_pwl[base + 5] = $supply
    let clr_pwl[base + 6] = clr_start + 2 * edge + 150e-12
    let slot = slot + 1
  end
  if phases = 1
    let clr_pwl = vector(6) * 0
    let clr_pwl[1] = $supply
    let clr_pwl[2] = start + period / 2
    let clr_pwl[3] = $supply
    let clr_pwl[4] = start + period / 2 + edge
  end
  alter @vref[pwl] = ref_pwl
  alter @vfb[pwl] = fb_pwl
  alter @vfb270[pwl] = fb270_pwl
  alter @vclr[pwl] = clr_pwl

  tran 10p $&finish

  if $case lt 4
    let false_count = $hold_false
    let slot = 0
    while slot lt phases
      let from = start + (2 + slot * hold_cycles) * period - period / 2 + 300e-12
      let to = from + hold_cycles * period - 300e-12
      meas tran hold_peak max v(hold) from=$&from to=$&to
      if hold_peak gt $supply / 2
        let false_count = false_count + 1
      end
      let slot = slot + 1
    end
    set hold_false = "$&false_count"
  end
  if $case = 4
    let last_ref = start + (ref_cycles - 1) * period
    meas tran ref_edge when v(ref)=$supply/2 rise=1 td=$&last_ref
    let missing = ref_edge + period
    let late = missing + 1.5 * period
    let settled = missing + period / 2
    meas tran dn_peak min i(vctrl) from=$&missing to=$&late
    let level = 0.1 * dn_peak
    meas tran pump_end when i(vctrl)=$&level rise=1 td=$&settled
    let stop = (pump_end - missing) * 1e9
    set stop_ns = "$&stop"
  end
  destroy all
end

echo "hold_false = $hold_false"
echo "stop_ns = $stop_ns"
.endc

.end
