bias: pump bias current, preset voltage, start-up and standby

* A: STATIC, IB_CP HELD BY A SOURCE
Vdd_a vdd_a 0 {vdd}
Vstby_a stby_a 0 0
Rstby_a stby_a stby_a_in 1k
Vib_a ib_a 0 1.0
Iprobe_a vpreset_a 0 0
xbias_a stby_a_in ib_a vpreset_a vdd_a 0 bias
Clpf_a vpreset_a 0 50f      ; search switch and its wire

* B: SUPPLY RAMP OF 1 US INTO THE PUMP'S INPUT DIODE
* Currents are read across sense resistors, since a meter source shows the ringing of trap.
Vdd_b vdd_b 0 pwl(0 0 1u {vdd})
Vstby_b stby_b 0 0
Rstby_b stby_b stby_b_in 1k
xbias_b stby_b_in ib_b vpreset_b vdd_b 0 bias
Rsense_b pump_b ib_b 1k      ; current sense, 10 mV
Xpump_b pump_b pump_b vdd_b vdd_b sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pump reference diode
Clpf_b vpreset_b 0 50f

* C: SLOW SUPPLY RAMP OF 200 US
Vdd_c vdd_c 0 pwl(0 0 200u {vdd})
Vstby_c stby_c 0 0
Rstby_c stby_c stby_c_in 1k
xbias_c stby_c_in ib_c vpreset_c vdd_c 0 bias
Rsense_c pump_c ib_c 1k      ; current sense, 10 mV
Xpump_c pump_c pump_c vdd_c vdd_c sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Clpf_c vpreset_c 0 50f

* D: STATIC, INTO THE PUMP'S INPUT DIODE
Vdd_d vdd_d 0 {vdd}
Vstby_d stby_d 0 0
Rstby_d stby_d stby_d_in 1k
xbias_d stby_d_in ib_d vpreset_d vdd_d 0 bias
Vmeter_d pump_d ib_d 0
Xpump_d pump_d pump_d vdd_d vdd_d sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pump reference diode
Clpf_d vpreset_d 0 50f

* E: THE FILTER, VCTRL held by a source, SEARCH and PRESET low through 1 kOhm
Vlow_e low_e 0 0
Rlow_e low_e low_e_in 1k
Vhold_e vctrl_e 0 dc 0.85 ac 1
xlpf_e vctrl_e vpreset_d low_e_in low_e_in vdd_d 0 lpf

.control
set num_threads=1

* static figures
op
let ib_cp_ua = -i(vib_a) * 1e6
let vpreset_v = v(vpreset_a)
let power_uw = -i(vdd_a) * v(vdd_a) * 1e6
print ib_cp_ua vpreset_v power_uw
set vpreset_zero = "$&vpreset_v"
let supply = v(vdd_a)
set supply = "$&supply"

* preset source resistance, 1 uA drawn
alter iprobe_a dc=1u
op
let vpreset_rout_kohm = ($vpreset_zero - v(vpreset_a)) / 1e-6 / 1e3
print vpreset_rout_kohm
alter iprobe_a dc=0

* compliance, port at 0.5 V and at the supply
alter vib_a dc=0.5
op
let ib_cp_low_ua = -i(vib_a) * 1e6
print ib_cp_low_ua
alter vib_a dc=$supply
op
let ib_cp_top_ua = -i(vib_a) * 1e6
print ib_cp_top_ua
alter vib_a dc=1.0

* compliance: the port voltage at which the current falls 1% below its value at 1 V, against
* the port voltage that the pump's input diode sets
op
let port_pump_v = v(ib_d)
set port_pump = "$&port_pump_v"
dc vib_a 0.1 1.0 0.005
let current_rel = i(vib_a) / i(vib_a)[length(i(vib_a)) - 1]
meas dc compliance_v when current_rel=0.99 cross=last
let ib_cp_headroom_mv = ($port_pump - compliance_v) * 1000
echo "port_pump_v = $port_pump"
print compliance_v ib_cp_headroom_mv
alter vib_a dc=1.0

* pump reference times the filter's R
* R comes from the filter's admittance at 1 kHz and 100 MHz, as in the filter deck: the low
* frequency gives C1 + C2, and at 100 MHz R and C1 split.
op
let ib_cp_pump_ua = i(vmeter_d) * 1e6
print ib_cp_pump_ua
set ib_cp_pump = "$&ib_cp_pump_ua"
ac lin 3 1k 100meg
let current = i(vhold_e)
let c_total = -imag(current[0]) / (2*pi*1e3)
let w_high = 2*pi*1e8
let g_high = -real(current[2])
let b_high = -imag(current[2])
let x1 = 1/(w_high*(c_total - b_high/w_high))
let r_ohm = (1 + (x1*g_high)^2)/g_high
let filter_r_kohm = real(r_ohm) / 1e3
let ib_cp_r_mv = $ib_cp_pump * filter_r_kohm
print filter_r_kohm ib_cp_r_mv

* standby, where the pump reference keeps flowing
alter vstby_a dc=$supply
op
let ib_cp_standby_ua = -i(vib_a) * 1e6
let power_standby_uw = -i(vdd_a) * v(vdd_a) * 1e6
print ib_cp_standby_ua power_standby_uw
alter vstby_a dc=0

* start-up from a 1 us ramp
tran 0.05n 3u 0 0.05n
let current_b = (v(pump_b) - v(ib_b)) / 1k
meas tran ib_final_b find current_b at=3u
meas tran port_v find v(ib_b) at=3u
let error_b = abs(current_b / ib_final_b - 1)
meas tran t_start_b when error_b=0.01 cross=last
let start_ns = t_start_b * 1e9
print start_ns port_v

* start-up from a 200 us ramp
tran 10n 260u 0 50n
let current_c = (v(pump_c) - v(ib_c)) / 1k
meas tran ib_final_c find current_c at=260u
let start_slow_ua = ib_final_c * 1e6
let error_c = abs(current_c / ib_final_c - 1)
meas tran t_start_c when error_c=0.01 cross=last
let start_slow_us = t_start_c * 1e6
print start_slow_ua start_slow_us
.endc

.end
