pfddir: direction of the forced pulse against phase, near half a period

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

* CONTROLS through 1 kOhm, ICP code 4, armed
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

.option klu reltol=3e-3
.save v(vdd) v(ref) v(fb) v(xdut.leads)

.control
set num_threads=1

* One transient at 625 MHz whose phase rises by 5 ps a cycle from 700 to 900 ps (FB after
* REF). The direction flip-flop decides on each REF edge, so one cycle a phase is enough; its
* output is read 0.4 T after the edge. The figure is the first phase at which it chooses DN.
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let period = 1.6e-9
let edge = 60e-12
let width = period/2 - edge
let start = 1e-9
let lead_cycles = 2
let points = vector(41) * 5 + 700
let cycles = lead_cycles + length(points)
let finish = start + (cycles + 1) * period
let ref_pwl = vector(8 * cycles + 2) * 0
let fb_pwl = vector(8 * cycles + 2) * 0
let fb270_pwl = vector(8 * cycles + 2) * 0
let cycle = 0
while cycle lt cycles
  let slot = cycle - lead_cycles
  if slot lt 0
    let slot = 0
  end
  let rise_ref = start + cycle * period
  let rise_fb = rise_ref + points[slot] * 1e-12 - period
  let rise_fb270 = rise_fb + 0.75 * period
  let base = 8 * cycle + 2
  let ref_pwl[base] = rise_ref
  let ref_pwl[base + 2] = rise_ref + edge
  let ref_pwl[base + 4] = rise_ref + edge + width
  let ref_pwl[base + 6] = rise_ref + 2 * edge + width
  let ref_pwl[base + 3] = $supply
  let ref_pwl[base + 5] = $supply
  let fb_pwl[base] = rise_fb
  let fb_pwl[base + 2] = rise_fb + edge
  let fb_pwl[base + 4] = rise_fb + edge + width
  let fb_pwl[base + 6] = rise_fb + 2 * edge + width
  let fb_pwl[base + 3] = $supply
  let fb_pwl[base + 5] = $supply
  let fb270_pwl[base] = rise_fb270
  let fb270_pwl[base + 2] = rise_fb270 + edge
  let fb270_pwl[base + 4] = rise_fb270 + edge + width
  let fb270_pwl[base + 6] = rise_fb270 + 2 * edge + width
  let fb270_pwl[base + 3] = $supply
  let fb270_pwl[base + 5] = $supply
  let cycle = cycle + 1
end
alter @vref[pwl] = ref_pwl
alter @vfb[pwl] = fb_pwl
alter @vfb270[pwl] = fb270_pwl
let clr_pwl = vector(6) * 0
let clr_pwl[1] = $supply
let clr_pwl[2] = start + period
let clr_pwl[3] = $supply
let clr_pwl[4] = start + period + edge
alter @vclr[pwl] = clr_pwl

tran 10p $&finish

* DECISION AT EACH PHASE
let turn_ps = 0
let slot = 0
while slot lt length(points)
  let phi_ps = points[slot]
  let at = start + (lead_cycles + slot) * period + 0.4 * period
  meas tran leads find v(xdut.leads) at=$&at
  if leads gt $supply / 2
    echo "phase $&phi_ps ps: UP"
  else
    echo "phase $&phi_ps ps: DN"
    if turn_ps = 0
      let turn_ps = phi_ps
    end
  end
  let slot = slot + 1
end
if turn_ps = 0
  echo "pfddir: the decision never turned to DN"
else
  print turn_ps
end
.endc

.end
