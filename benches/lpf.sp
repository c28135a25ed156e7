lpf: filter values, preset and search settling, held-voltage leakage

* SUPPLY
Vdd vdd 0 {vdd}

* A: VCTRL held by a source, for admittance and leakage
Vhold vctrl_a 0 dc 0.85 ac 1
Vpreset_a vpreset_a 0 0.85
Rpreset_a vpreset_a vpreset_a_in 100k
Voff_a off_a 0 0
Roff_a off_a off_a_in 1k
xlpf_a vctrl_a vpreset_a_in off_a_in off_a_in vdd 0 lpf

* B: PRESET, C2 and C1 starting apart
* The preset source starts low and rises 2 ns in with a 100 ps edge through 1 kOhm.
Vpreset_b vpreset_b 0 0.85
Rpreset_b vpreset_b vpreset_b_in 100k
Vsearch_b search_b 0 0
Rsearch_b search_b search_b_in 1k
Vpulse_b preset_b 0 pulse(0 {vdd} 2n 100p 100p 50n 100n)
Rpulse_b preset_b preset_b_in 1k
xlpf_b vctrl_b vpreset_b_in search_b_in preset_b_in vdd 0 lpf
Cring_b vctrl_b 0 40f      ; ring control gates, pump drains and their wire

* B0: the same with no preset, for reference
Voff_b0 off_b0 0 0
Roff_b0 off_b0 off_b0_in 1k
xlpf_b0 vctrl_b0 vpreset_b_in off_b0_in off_b0_in vdd 0 lpf
Cring_b0 vctrl_b0 0 40f

* C: SEARCH from the low end of the control range, VPRESET through 100 kOhm
Vpreset_c vpreset_c 0 0.85
Rpreset_c vpreset_c vpreset_c_in 100k
Vsearch_c search_c 0 pulse(0 {vdd} 100n 100p 100p 20u 40u)
Rsearch_c search_c search_c_in 1k
Vzero_c zero_c 0 0
Rzero_c zero_c zero_c_in 1k
xlpf_c vctrl_c vpreset_c_in search_c_in zero_c_in vdd 0 lpf
Cring_c vctrl_c 0 40f

.ic v(vctrl_b)=0.6 v(xlpf_b.x)=1.0 v(vctrl_b0)=0.6 v(xlpf_b0.x)=1.0
.ic v(vctrl_c)=0.45 v(xlpf_c.x)=0.45

.control
set num_threads=1

* held-voltage leakage, both switches off
* The held node gains i(vhold) from the leaking junctions.
alter vhold dc=1.25
op
let ileak = i(vhold)
set ileak_high = "$&ileak"
alter vhold dc=0.45
op
let ileak = i(vhold)
set ileak_low = "$&ileak"
alter vhold dc=0.85

* admittance at 1 kHz and 100 MHz
ac lin 1 1k 1k
let c_total = -imag(i(vhold)) / (2*pi*1e3)
set c_total = "$&c_total"
ac lin 1 100meg 100meg
let w_high = 2*pi*1e8
let g_high = -real(i(vhold))
let b_high = -imag(i(vhold))
let x1 = 1/(w_high*($c_total - b_high/w_high))
let r_ohm = (1 + (x1*g_high)^2)/g_high
let c2 = (b_high - x1/(r_ohm^2 + x1^2)) / w_high
let r_kohm = r_ohm / 1e3
let c1_pf = ($c_total - c2) * 1e12
let c2_pf = c2 * 1e12
print r_kohm c1_pf c2_pf

let leak_high_pa = $ileak_high * 1e12
let leak_low_pa = $ileak_low * 1e12
let leak_mv_per_us_high = $ileak_high / $c_total * 1e-3
let leak_mv_per_us_low = $ileak_low / $c_total * 1e-3
print leak_high_pa leak_low_pa leak_mv_per_us_high leak_mv_per_us_low

* preset settling
tran 2p 64n
meas tran t_preset when v(preset_b_in)={vdd/2} rise=1
let gap = abs(v(xlpf_b.x) - v(vctrl_b))
let gap_r = abs(v(xlpf_b0.x) - v(vctrl_b0))
meas tran t_settle when gap=1m cross=last from=2n to=51n
meas tran t_settle_r when gap_r=1m cross=last from=2n to=51n
let preset_settle_ns = (t_settle - t_preset) * 1e9
let resistor_settle_ns = (t_settle_r - t_preset) * 1e9
print preset_settle_ns resistor_settle_ns

* charge step when PRESET opens
meas tran t_open when v(preset_b_in)={vdd/2} fall=1
meas tran v_before find v(vctrl_b) at=51.5n
meas tran v_after find v(vctrl_b) at=64n
let preset_open_step_mv = (v_after - v_before) * 1e3
print preset_open_step_mv

* search settling
tran 1n 8u
meas tran t_search when v(search_c_in)={vdd/2} rise=1
meas tran t_search_done when v(xlpf_c.x)=0.849 cross=last
let search_settle_us = (t_search_done - t_search) * 1e6
print search_settle_us
.endc

.end
