pfdperiod: pump charge per cycle over one period, HOLD, pump current and compliance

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

* CONTROLS through 1 kOhm
Vicp2 icp2_src 0 pwl(0 {vdd} 1 {vdd})
Vicp1 icp1_src 0 pwl(0 0 1 0)
Vicp0 icp0_src 0 pwl(0 0 1 0)
Vfreeze freeze_src 0 0
Varm arm_src 0 pwl(0 {vdd} 1 {vdd})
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
Vctrl vctrl 0 pwl(0 0.85 1 0.85)

* DEVICE UNDER TEST
xdut ref fb fb270 icp2 icp1 icp0 ibias freeze arm clr vctrl hold vdd vdd 0 pfd_cp
Chold hold 0 5f                   ; logic synchroniser input and its wire

.option chgtol=1e-16 klu          ; cycle charges are a few fC, so the default 10 fC tolerance is too coarse
.save v(vdd) i(vctrl) v(ref) v(hold) v(xdut.up) v(xdut.dn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The whole-period sweep is one transient whose phase is stepped cycle by cycle: cycle k has REF
* rising at start + k T and FB phi after it. Each phase holds for six cycles, five armed and
* one disarmed. A cell remembers the FB edge before, and the pulse watch acts on the cycle after,
* but at the edge of the forced zone the watch takes four cycles to settle after the phase has
* moved by 50 ps (on the extracted block at ss, 125 C, the second and third cycles at 650 ps
* pumped -0.4 and -2.3 fC, the fourth and later ones 11.3 to 13.2 fC, in a ten-cycle copy of this
* sweep). The last two, the fifth armed and the disarmed one, are integrated from T/2 + 250 ps after the FB edge before them, where neither a cell pulse
* nor a forced one flows at any phase. The sweep
* runs at reltol 3e-3 with 20 ps steps, which take 80 to 90% of the time of 10 ps steps: at
* fs the charges moved by up to 0.4 fC (up to 3.3 fC at the two edges of the forced zone, where
* any timing change moves them), the outside gain by 0.6% and the delay by 1 ps. CLR is high
* through the first cycle. The UP and DN pulses of the steady armed cycle at zero phase give the
* detector delay that bounds the outside gain's fit.
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let period = 1.6e-9
let edge = 60e-12
let width = period/2 - edge
let start = 1e-9
let quiet = period / 2 + 250e-12
let lead_cycles = 2
let points = vector(32) * 50 - 800
let hold_cycles = 6
let cycles = lead_cycles + length(points) * hold_cycles
let finish = start + (cycles + 1) * period
option reltol=3e-3

* EDGES AND ARM
let ref_pwl = vector(8 * cycles + 2) * 0
let fb_pwl = vector(8 * cycles + 2) * 0
let fb270_pwl = vector(8 * cycles + 2) * 0
let cycle = 0
while cycle lt cycles
  let slot = floor((cycle - lead_cycles) / hold_cycles)
  if slot lt 0
    let slot = 0
  end
  let phi = points[slot] * 1e-12
  let rise_ref = start + cycle * period
  let rise_fb = rise_ref + phi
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
let arm_pwl = vector(8 * length(points) + 2) * 0
let arm_pwl[1] = $supply
let slot = 0
while slot lt length(points)
  let disarm = start + (lead_cycles + slot * hold_cycles + 4) * period + points[slot] * 1e-12 + quiet
  let rearm = disarm + period
  let base = 8 * slot + 2
  let arm_pwl[base] = disarm
  let arm_pwl[base + 1] = $supply
  let arm_pwl[base + 2] = disarm + edge
  let arm_pwl[base + 4] = rearm
  let arm_pwl[base + 6] = rearm + edge
  let arm_pwl[base + 7] = $supply
  let slot = slot + 1
end
alter @vref[pwl] = ref_pwl
alter @vfb[pwl] = fb_pwl
alter @vfb270[pwl] = fb270_pwl
alter @varm[pwl] = arm_pwl
let clr_pwl = vector(6) * 0
let clr_pwl[1] = $supply
let clr_pwl[2] = start + period
let clr_pwl[3] = $supply
let clr_pwl[4] = start + period + edge
alter @vclr[pwl] = clr_pwl

tran 20p $&finish

* CHARGE OF EACH PHASE
echo "phi_ps charge_fc hold_v" > pfdcp_full_armed.txt
echo "phi_ps charge_fc hold_v" > pfdcp_full_disarmed.txt
let slot = 0
while slot lt length(points)
  let phi_ps = points[slot]
  let from = start + (lead_cycles + slot * hold_cycles + 3) * period + phi_ps * 1e-12 + quiet
  let to = from + period
  let armed_from = from - 2 * period
  meas tran hold_peak max v(hold) from=$&armed_from to=$&to
  meas tran charge integ i(vctrl) from=$&from to=$&to
  let charge_fc = charge * 1e15
  echo "$&phi_ps $&charge_fc $&hold_peak" >> pfdcp_full_armed.txt
  if phi_ps = 0
    echo "from_s to_s" > pfdperiod_lock.txt
    echo "$&from $&to" >> pfdperiod_lock.txt
  end
  let from = to
  let to = from + period
  meas tran charge integ i(vctrl) from=$&from to=$&to
  meas tran hold_peak max v(hold) from=$&from to=$&to
  let charge_fc = charge * 1e15
  echo "$&phi_ps $&charge_fc $&hold_peak" >> pfdcp_full_disarmed.txt
  let slot = slot + 1
end
wrdata pfdperiod_pulses.txt v(ref) v(xdut.up) v(xdut.dn)
destroy all

* REFERENCE STOPPED LOW after its third pulse, FB running, armed
let cycles = 7
let finish = start + cycles * period
let ref_pwl = vector(8 * 3 + 2) * 0
let fb_pwl = vector(8 * cycles + 2) * 0
let fb270_pwl = vector(8 * cycles + 2) * 0
let cycle = 0
while cycle lt cycles
  let rise_ref = start + cycle * period
  let rise_fb270 = rise_ref + 0.75 * period
  let base = 8 * cycle + 2
  if cycle lt 3
    let ref_pwl[base] = rise_ref
    let ref_pwl[base + 2] = rise_ref + edge
    let ref_pwl[base + 4] = rise_ref + edge + width
    let ref_pwl[base + 6] = rise_ref + 2 * edge + width
    let ref_pwl[base + 3] = $supply
    let ref_pwl[base + 5] = $supply
  end
  let fb_pwl[base] = rise_ref
  let fb_pwl[base + 2] = rise_ref + edge
  let fb_pwl[base + 4] = rise_ref + edge + width
  let fb_pwl[base + 6] = rise_ref + 2 * edge + width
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
alter @varm[pwl] = [ 0 $supply 1 $supply ]
option reltol=1e-3
tran 10p $&finish
wrdata pfdcp_hold.txt v(ref) v(hold)
destroy all

* PUMP CURRENT AND COMPLIANCE
* REF high with FB low holds UP on, and FB high with REF low holds DN on. No FB270 edge comes,
* so neither the hold latch nor the pulse watch acts. On each side the ICP codes 0 to 7 hold
* 0.3 us each, then code 4 holds while VCTRL steps by 0.1 V every 0.3 us, which the bulk loop
* needs to settle; the last 50 ns of each are read.
let code_time = 300e-9
let volt_time = 300e-9
let read_time = 50e-9
let volts = vector(19) * 0.1
let volts[18] = $supply
let phase_time = 8 * code_time + 19 * volt_time
let up_start = 2e-9
let up_end = up_start + phase_time
let dn_start = up_end + 4e-9
let finish = dn_start + phase_time

let ref_pwl = vector(10) * 0
let ref_pwl[2] = up_start
let ref_pwl[4] = up_start + edge
let ref_pwl[5] = $supply
let ref_pwl[6] = up_end + 1.5e-9
let ref_pwl[7] = $supply
let ref_pwl[8] = up_end + 1.5e-9 + edge
let fb_pwl = vector(14) * 0
let fb_pwl[2] = up_end + 0.5e-9
let fb_pwl[4] = up_end + 0.5e-9 + edge
let fb_pwl[5] = $supply
let fb_pwl[6] = up_end + 2.5e-9
let fb_pwl[7] = $supply
let fb_pwl[8] = up_end + 2.5e-9 + edge
let fb_pwl[10] = dn_start - edge
let fb_pwl[12] = dn_start
let fb_pwl[13] = $supply
alter @vref[pwl] = ref_pwl
alter @vfb[pwl] = fb_pwl
alter @vfb270[pwl] = [ 0 0 1 0 ]
alter @varm[pwl] = [ 0 $supply 1 $supply ]
let clr_pwl = vector(6) * 0
let clr_pwl[1] = $supply
let clr_pwl[2] = 1e-9
let clr_pwl[3] = $supply
let clr_pwl[4] = 1e-9 + edge
alter @vclr[pwl] = clr_pwl

* code bits and control voltage, stepped alike on both sides
let icp2_pwl = vector(2 * 37) * 0
let icp1_pwl = vector(2 * 37) * 0
let icp0_pwl = vector(2 * 37) * 0
let vctrl_pwl = vector(2 * 81) * 0
let vctrl_pwl[1] = 0.85
let side = 0
while side lt 2
  let side_start = up_start
  if side = 1
    let side_start = dn_start
  end
  let code = 0
  while code lt 10
    let at = side_start + code * code_time
    let until = at + code_time - edge
    let value = code
    if code gt 7
      let value = 4
      let at = side_start + 8 * code_time
      let until = side_start + phase_time
      if code = 9
        let at = until
      end
    end
    let bit2 = floor(value / 4)
    let bit1 = floor(value / 2) - 2 * bit2
    let bit0 = value - 2 * floor(value / 2)
    let base = 2 * (1 + 18 * side + code)
    if code lt 8
      let base = 2 * (1 + 18 * side + 2 * code)
      let icp2_pwl[base + 2] = until
      let icp2_pwl[base + 3] = bit2 * $supply
      let icp1_pwl[base + 2] = until
      let icp1_pwl[base + 3] = bit1 * $supply
      let icp0_pwl[base + 2] = until
      let icp0_pwl[base + 3] = bit0 * $supply
    else
      let base = 2 * (1 + 18 * side + 16 + code - 8)
    end
    let icp2_pwl[base] = at
    let icp2_pwl[base + 1] = bit2 * $supply
    let icp1_pwl[base] = at
    let icp1_pwl[base + 1] = bit1 * $supply
    let icp0_pwl[base] = at
    let icp0_pwl[base + 1] = bit0 * $supply
    let code = code + 1
  end
  let sweep_start = side_start + 8 * code_time
  let base = 2 * (1 + 40 * side)
  let vctrl_pwl[base] = sweep_start - edge
  let vctrl_pwl[base + 1] = 0.85
  let volt = 0
  while volt lt 19
    let at = sweep_start + volt * volt_time
    let base = 2 * (2 + 40 * side + 2 * volt)
    let vctrl_pwl[base] = at
    let vctrl_pwl[base + 1] = volts[volt]
    let vctrl_pwl[base + 2] = at + volt_time - edge
    let vctrl_pwl[base + 3] = volts[volt]
    let volt = volt + 1
  end
  let base = 2 * (40 + 40 * side)
  let vctrl_pwl[base] = side_start + phase_time
  let vctrl_pwl[base + 1] = 0.85
  let side = side + 1
end
alter @vicp2[pwl] = icp2_pwl
alter @vicp1[pwl] = icp1_pwl
alter @vicp0[pwl] = icp0_pwl
alter @vctrl[pwl] = vctrl_pwl
tran 10n $&finish

echo "code current_ua" > pfdcp_icp.txt
let code = 0
while code lt 8
  let to = up_start + (code + 1) * code_time - edge
  let from = to - read_time
  meas tran up_current avg i(vctrl) from=$&from to=$&to
  let to = dn_start + (code + 1) * code_time - edge
  let from = to - read_time
  meas tran dn_current avg i(vctrl) from=$&from to=$&to
  let current_ua = (up_current - dn_current) / 2 * 1e6
  echo "$&code $&current_ua" >> pfdcp_icp.txt
  let code = code + 1
end
echo "vctrl_v up_ua dn_ua" > pfdcp_compliance.txt
let volt = 0
while volt lt 19
  let to = up_start + 8 * code_time + (volt + 1) * volt_time - edge
  let from = to - read_time
  meas tran up_current avg i(vctrl) from=$&from to=$&to
  let to = dn_start + 8 * code_time + (volt + 1) * volt_time - edge
  let from = to - read_time
  meas tran dn_current avg i(vctrl) from=$&from to=$&to
  let vctrl_v = volts[volt]
  let up_ua = up_current * 1e6
  let dn_ua = -dn_current * 1e6
  echo "$&vctrl_v $&up_ua $&dn_ua" >> pfdcp_compliance.txt
  let volt = volt + 1
end
.endc

.end
