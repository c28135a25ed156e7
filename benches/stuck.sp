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
xdut ref fb fb270 icp2 icp1 icp0 ibias freeze arm clr vctrl hold vdd vdd 0 pfd_cp
Chold hold 0 5f                   ; logic synchroniser input and its wire

.option chgtol=1e-16 klu reltol=3e-3
.save v(vdd) i(vctrl) v(ref) v(hold)

.control
set num_threads=1

* Transients, each with its own clocks. Cycle k has REF rising at start + k T and FB a phase
* later; FB270 follows FB by three quarters of a period. CLR is high for the first half cycle.
*   0  625 MHz, disarmed, five ordinary cycles: the mean charge of the third and fourth
*   1  625 MHz, disarmed, REF rising for the fourth time and staying high: charge over the 20
*      cycles from that one
*   2  625 MHz, disarmed, REF stopped low after three cycles: charge over the next 100 ns
* Cases 1 and 2 run at the block's own lock phase, where an ordinary cycle pumps no charge. At
* zero phase the drawn block pumps its offset each cycle (about -5.5 fC at ss), which the
* stuck-high window would count in the cycle of REF's last rise. Runs of case 0 find the phase
* at which a cycle's charge is under 0.03 fC; without it after 12 runs, no figure is printed.
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let period = 1.6e-9
let edge = 60e-12
let start = 1e-9
let phase = 0
let searches = 0
let locked = 0
let found_low = 0
let found_high = 0
let low_phase = 0
let low_charge = 0
let high_phase = 0
let high_charge = 0
let run = 0

while run lt 3
  if run = 0
    let cycles = 5
    let ref_cycles = 5
  end
  if run = 1
    let cycles = 24
    let ref_cycles = 4
  end
  if run = 2
    let cycles = 67
    let ref_cycles = 3
  end
  let width = period/2 - edge
  let finish = start + cycles * period + phase

  * EDGES
  let ref_pwl = vector(8 * ref_cycles + 2) * 0
  let fb_pwl = vector(8 * cycles + 2) * 0
  let fb270_pwl = vector(8 * cycles + 2) * 0
  let cycle = 0
  while cycle lt cycles
    let rise_ref = start + cycle * period
    let rise_fb = rise_ref + phase
    let rise_fb270 = rise_fb + 0.75 * period
    let base = 8 * cycle + 2
    if cycle lt ref_cycles
      let ref_pwl[base] = rise_ref
      let ref_pwl[base + 2] = rise_ref + edge
      let ref_pwl[base + 3] = $supply
      let ref_pwl[base + 4] = rise_ref + edge + width
      let ref_pwl[base + 5] = $supply
      let ref_pwl[base + 6] = rise_ref + 2 * edge + width
      if run = 1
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

  if run = 0
    let from = start + 2 * period + phase - 650e-12
    let to = from + 2 * period
  end
  if run = 1
    let from = start + (ref_cycles - 2) * period
    let to = from + 20 * period
  end
  if run = 2
    let from = start + ref_cycles * period + phase - 650e-12
    let to = from + 100e-9
  end
  meas tran charge integ i(vctrl) from=$&from to=$&to

  * Case 1 takes the charge from its mean over the cycle before REF's last rise to its mean 20
  * cycles later, because an edge's charge into the pump's switches returns at a later edge:
  * a window that opens on FB's falling edge moved by 0.3 to 0.5 fC per 20 ps at ff and ss.
  if run = 1
    let before_end = from + period
    let after_end = to + period
    let later = before_end - time
    let weight_before = later * i(vctrl)
    meas tran tail_before integ weight_before from=$&from to=$&before_end
    let later = after_end - time
    let weight_after = later * i(vctrl)
    meas tran tail_after integ weight_after from=$&to to=$&after_end
    let charge = charge + (tail_after - tail_before) / period
  end
  set charge = "$&charge"
  destroy all

  * LOCK PHASE
  * 25 ps steps from zero until the charge changes sign, then false position inside that
  * bracket, so that the search stays on the upward crossing: at ff a cycle pumps nothing where
  * FB leads by 60 ps or more, which a secant step can reach.
  if run = 0
    let cycle_charge = $charge / 2
    let searches = searches + 1
    if cycle_charge lt 0
      let low_phase = phase
      let low_charge = cycle_charge
      let found_low = 1
    else
      let high_phase = phase
      let high_charge = cycle_charge
      let found_high = 1
    end
    if abs(cycle_charge) lt 0.03e-15
      let locked = 1
      let run = 1
    else
      if found_low & found_high
        let phase = low_phase - low_charge * (high_phase - low_phase) / (high_charge - low_charge)
      else
        if found_low
          let phase = phase + 25e-12
        else
          let phase = phase - 25e-12
        end
      end
    end
    if (run = 0) & (searches ge 12)
      let run = 3
    end
  else
    let charge_fc = $charge * 1e15
    if run = 1
      set stuck_high_fc = "$&charge_fc"
    end
    if run = 2
      set stuck_low_fc = "$&charge_fc"
    end
    let run = run + 1
  end
end

let lock_phase_ps = phase * 1e12
let lock_charge_fc = cycle_charge * 1e15
echo "lock_phase_ps = $&lock_phase_ps"
echo "lock_charge_fc = $&lock_charge_fc"
if locked
  echo "stuck_high_fc = $stuck_high_fc"
  echo "stuck_low_fc = $stuck_low_fc"
end
.endc

.end
