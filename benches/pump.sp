pump: settled UP and DN currents over the control range, switches held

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

* CLOCKS, 60 ps edges; the control block writes them
Vref ref_src 0 pwl(0 0 1 0)
Vfb fb_src 0 pwl(0 0 1 0)
Vfb270 fb270_src 0 0
xref_drv ref_src ref vdd 0 bench_driver
xfb_drv fb_src fb vdd 0 bench_driver
xfb270_drv fb270_src fb270 vdd 0 bench_driver
Cwire_ref ref 0 8f                ; wire estimate: reference pin to detector and prescaler
Cwire_fb fb 0 8f                  ; wire estimate: ring edge to detector and prescaler
Cwire_fb270 fb270 0 8f            ; wire estimate: ring edge to hold latch

* CONTROLS through 1 kOhm
Vicp2 icp2_src 0 pwl(0 0 1 0)
Vicp1 icp1_src 0 pwl(0 0 1 0)
Vicp0 icp0_src 0 pwl(0 0 1 0)
Vfreeze freeze_src 0 0
Varm arm_src 0 {vdd}
Vclr clr_src 0 {vdd}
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
Vctrl vctrl 0 pwl(0 0.45 1 0.45)

* DEVICE UNDER TEST
xdut ref fb fb270 icp2 icp1 icp0 ibias freeze arm clr vctrl hold vdd vdd 0 pfd_cp
Chold hold 0 5f                   ; logic synchroniser input and its wire

.option klu
.save v(vdd) i(vctrl) v(xdut.xcp.rep) v(xdut.xcp.dump) v(xdut.xcp.vb)

.control
set num_threads=1

* One transient. At each ICP code VCTRL steps over 0.45 to 1.25 V by 0.1 V three times: with
* both cells held low (REF and FB high), then with UP held on (REF high, FB low), then with DN
* held on (FB high, REF low). A cell holds its output while both inputs are low, so each hold is
* entered from both inputs low, 1 ns after the other input fell. No FB270 edge comes and CLR
* stays high, so neither the hold latch nor the pulse watch acts. Each step holds 0.3 us, which
* the bulk loop needs to settle, and its last 50 ns are read. The steps run up and down
* in turn, so that no step is larger than 0.1 V within a code.
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let edge = 60e-12
let gap = 1e-9
let step_time = 300e-9
let read_time = 50e-9
let steps = 9
let phase_time = steps * step_time
let code_time = 3 * phase_time
let codes = 8
let finish = codes * code_time

* CLOCKS AND CODES
let ref_pwl = vector(16 * codes + 2) * 0
let fb_pwl = vector(8 * codes + 6) * 0
let icp2_pwl = vector(4 * codes) * 0
let icp1_pwl = vector(4 * codes) * 0
let icp0_pwl = vector(4 * codes) * 0
let fb_pwl[2] = gap
let fb_pwl[4] = gap + edge
let fb_pwl[5] = $supply
let code = 0
while code lt codes
  let code_start = code * code_time
  let up_start = code_start + phase_time
  let dn_start = up_start + phase_time
  let base = 16 * code + 2
  let ref_pwl[base] = code_start + 2 * gap
  let ref_pwl[base + 2] = code_start + 2 * gap + edge
  let ref_pwl[base + 3] = $supply
  let ref_pwl[base + 4] = up_start - gap
  let ref_pwl[base + 5] = $supply
  let ref_pwl[base + 6] = up_start - gap + edge
  let ref_pwl[base + 8] = up_start
  let ref_pwl[base + 10] = up_start + edge
  let ref_pwl[base + 11] = $supply
  let ref_pwl[base + 12] = dn_start - gap
  let ref_pwl[base + 13] = $supply
  let ref_pwl[base + 14] = dn_start - gap + edge
  let base = 8 * code + 6
  let fb_pwl[base] = up_start - 2 * gap
  let fb_pwl[base + 1] = $supply
  let fb_pwl[base + 2] = up_start - 2 * gap + edge
  let fb_pwl[base + 4] = dn_start
  let fb_pwl[base + 6] = dn_start + edge
  let fb_pwl[base + 7] = $supply
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  let base = 4 * code
  let icp2_pwl[base] = code_start + edge
  let icp2_pwl[base + 1] = bit2 * $supply
  let icp2_pwl[base + 2] = code_start + code_time
  let icp2_pwl[base + 3] = bit2 * $supply
  let icp1_pwl[base] = code_start + edge
  let icp1_pwl[base + 1] = bit1 * $supply
  let icp1_pwl[base + 2] = code_start + code_time
  let icp1_pwl[base + 3] = bit1 * $supply
  let icp0_pwl[base] = code_start + edge
  let icp0_pwl[base + 1] = bit0 * $supply
  let icp0_pwl[base + 2] = code_start + code_time
  let icp0_pwl[base + 3] = bit0 * $supply
  let code = code + 1
end

* CONTROL VOLTAGE, up and down in turn
let volts = vector(3 * codes * steps) * 0
let vctrl_pwl = vector(4 * 3 * codes * steps) * 0
let step = 0
while step lt 3 * codes * steps
  let phase = floor(step / steps)
  let index = step - phase * steps
  if phase - 2 * floor(phase / 2) = 1
    let index = steps - 1 - index
  end
  let volts[step] = 0.45 + 0.1 * index
  let base = 4 * step
  let vctrl_pwl[base] = step * step_time + edge
  let vctrl_pwl[base + 1] = volts[step]
  let vctrl_pwl[base + 2] = (step + 1) * step_time
  let vctrl_pwl[base + 3] = volts[step]
  let step = step + 1
end
alter @vref[pwl] = ref_pwl
alter @vfb[pwl] = fb_pwl
alter @vicp2[pwl] = icp2_pwl
alter @vicp1[pwl] = icp1_pwl
alter @vicp0[pwl] = icp0_pwl
alter @vctrl[pwl] = vctrl_pwl
tran 10n $&finish

* CURRENTS, AMPLIFIER AND FOLLOWER AT EACH STEP
let worst_mismatch = 0
let worst_rep = 0
let worst_dump = 0
let worst_forward = 0
echo "code vctrl_v up_ua dn_ua mismatch_pct rep_mv dump_mv well_mv" > pump_steps.txt
let code = 0
while code lt codes
  let code_mismatch = 0
  let index = 0
  while index lt steps
    let vctrl_v = 0.45 + 0.1 * index
    let phase = 0
    while phase lt 3
      let step = (3 * code + phase) * steps + index
      if phase - 2 * floor(phase / 2) ne code - 2 * floor(code / 2)
        let step = (3 * code + phase) * steps + steps - 1 - index
      end
      let to = (step + 1) * step_time
      let from = to - read_time
      if phase = 0
        meas tran dump avg v(xdut.xcp.dump) from=$&from to=$&to
      end
      if phase = 1
        meas tran up_current avg i(vctrl) from=$&from to=$&to
        meas tran rep avg v(xdut.xcp.rep) from=$&from to=$&to
        meas tran well avg v(xdut.xcp.vb) from=$&from to=$&to
      end
      if phase = 2
        meas tran dn_current avg i(vctrl) from=$&from to=$&to
      end
      let phase = phase + 1
    end
    let up_ua = up_current * 1e6
    let dn_ua = -dn_current * 1e6
    let mismatch = abs(up_ua - dn_ua) / ((up_ua + dn_ua) / 2) * 100
    let rep_mv = (rep - vctrl_v) * 1e3
    let dump_mv = (dump - vctrl_v) * 1e3
    let well_mv = ($supply - well) * 1e3
    echo "$&code $&vctrl_v $&up_ua $&dn_ua $&mismatch $&rep_mv $&dump_mv $&well_mv" >> pump_steps.txt
    if mismatch gt code_mismatch
      let code_mismatch = mismatch
    end
    if abs(rep_mv) gt worst_rep
      let worst_rep = abs(rep_mv)
    end
    if abs(dump_mv) gt worst_dump
      let worst_dump = abs(dump_mv)
    end
    if well_mv gt worst_forward
      let worst_forward = well_mv
    end
    let index = index + 1
  end
  echo "code $&code: largest mismatch $&code_mismatch %"
  if code_mismatch gt worst_mismatch
    let worst_mismatch = code_mismatch
  end
  let code = code + 1
end
shell cat pump_steps.txt
meas tran well_lowest min v(xdut.xcp.vb)
let well_peak = ($supply - well_lowest) * 1e3

echo "mismatch_pct = $&worst_mismatch"
echo "rep_error_mv = $&worst_rep"
echo "dump_error_mv = $&worst_dump"
echo "well_forward_mv = $&worst_forward"
echo "well_forward_peak_mv = $&well_peak"
.endc

.end
