outbuf trim sweep and standby gate bench

.param period=1.6n
.param segment={2*period}
.param start={4*period}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vgate vgate 0 {vdd}

* CLOCK, 625 MHz through 1 kOhm into a bench inverter pair
Vck ck_src 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Rck ck_src ck_r 1k
Xck1_n ck_b ck_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck1_p ck_b ck_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2_n ck ck_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2_p ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM CODE, counting up one code every two cycles from 0 to 63
* Codes change in the middle of the low phase of the buffer's input.
Vt0 t0_src 0 pulse(0 {vdd} {start-0.4n+segment} 100p 100p {segment-100p} {2*segment})
Vt1 t1_src 0 pulse(0 {vdd} {start-0.4n+2*segment} 100p 100p {2*segment-100p} {4*segment})
Vt2 t2_src 0 pulse(0 {vdd} {start-0.4n+4*segment} 100p 100p {4*segment-100p} {8*segment})
Vt3 t3_src 0 pulse(0 {vdd} {start-0.4n+8*segment} 100p 100p {8*segment-100p} {16*segment})
Vt4 t4_src 0 pulse(0 {vdd} {start-0.4n+16*segment} 100p 100p {16*segment-100p} {32*segment})
Vt5 t5_src 0 pulse(0 {vdd} {start-0.4n+32*segment} 100p 100p {32*segment-100p} {64*segment})
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k

* SWEPT BUFFER, gate open
Xgate_sweep ck vdd in_sweep vgate 0 outgate
Xbuf_sweep in_sweep t5 t4 t3 t2 t1 t0 out_sweep vbuf 0 outbuf
Cload_sweep out_sweep 0 100f

* GATED BUFFER, at mid code
* EN moves by a sixteenth of a cycle at each edge, so its 16 edges in 65 cycles
* fall at 16 phases of CK, the first close to a rising edge of CK.
Ven en_src 0 pulse(0 {vdd} {6*period-0.06n} 100p 100p {4.0625*period-100p} {8.125*period})
Ren en_src en 1k
Xgate_en ck en in_en vdd 0 outgate
Xbuf_en in_en vdd 0 0 0 0 0 out_en vdd 0 outbuf
Cload_en out_en 0 100f

.tran 5p {start+64*segment+period}
.options method=trap reltol=1e-4

.control
set num_threads=1
option interp
run
let vdd_value = v(vdd)[0]
let half = vdd_value/2
let cycle = 1.6e-9
let seg = 2*cycle
let t_start = 4*cycle

* DELAY OF EACH CODE, on the second rising edge of its segment
let delay = vector(64)
let code = 0
while code < 64
  let t_from = t_start + code*seg + cycle - 0.2e-9
  meas tran d_code trig v(in_sweep) val=$&half rise=1 td=$&t_from targ v(out_sweep) val=$&half rise=1 td=$&t_from
  let delay[code] = d_code
  let code = code + 1
end

let step = delay[1,63] - delay[0,62]
let trim_range_ps = (delay[63] - delay[0])*1e12
let trim_lsb_ps = trim_range_ps/63
let trim_step_max_ps = vecmax(step)*1e12
let trim_step_min_ps = vecmin(step)*1e12
let delay_ps = delay[32]*1e12

* EDGES AND POWER AT MID CODE
let t_mid = t_start + 32*seg + cycle - 0.2e-9
let lo = 0.2*vdd_value
let hi = 0.8*vdd_value
meas tran rise_s trig v(out_sweep) val=$&lo rise=1 td=$&t_mid targ v(out_sweep) val=$&hi rise=1 td=$&t_mid
meas tran fall_s trig v(out_sweep) val=$&hi fall=1 td=$&t_mid targ v(out_sweep) val=$&lo fall=1 td=$&t_mid
let rise_ps = rise_s*1e12
let fall_ps = fall_s*1e12
let t_end = t_mid + cycle
meas tran charge integ i(vbuf) from=$&t_mid to=$&t_end
let power_uw = -charge*vdd_value/cycle*1e6

* STANDBY GATE
* Each window holds one possible output pulse, centred on where a whole pulse lies.
meas tran gate_delay trig v(ck) val=$&half rise=1 td=$&t_start targ v(out_sweep) val=$&half rise=1 td=$&t_start
let high = v(out_en) gt half
let runt_pulses = 0
let whole_pulses = 0
let gated_cycles = 0
let gated_high = 0
let high_sweep = v(out_sweep) gt half
meas tran nominal integ high_sweep from=$&t_mid to=$&t_end
let window = 0
while window < 70
  let w_from = 5*cycle + window*cycle + gate_delay - cycle/4
  let w_to = w_from + cycle
  meas tran peak max v(out_en) from=$&w_from to=$&w_to
  meas tran width integ high from=$&w_from to=$&w_to
  if peak < 0.1*vdd_value
    let gated_cycles = gated_cycles + 1
    if peak > gated_high
      let gated_high = peak
    end
  else
    if peak < 0.9*vdd_value
      let runt_pulses = runt_pulses + 1
    else
      if width < 0.9*nominal
        let runt_pulses = runt_pulses + 1
      else
        let whole_pulses = whole_pulses + 1
      end
    end
  end
  let window = window + 1
end
let gated_high_mv = gated_high*1e3

echo "trim_lsb_ps = $&trim_lsb_ps"
echo "trim_range_ps = $&trim_range_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_uw = $&power_uw"
echo "gated_high_mv = $&gated_high_mv"
echo "runt_pulses = $&runt_pulses"
echo "whole_pulses = $&whole_pulses"
echo "gated_cycles = $&gated_cycles"
.endc
.end
