model_blocks: filter values, switches, VPRESET and the held node's leakage for the loop model

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROL SOURCES through 1 kOhm
Vlow low_src 0 0
Rlow low_src low 1k
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Vpreset_ctl preset_src 0 0
Rpreset_ctl preset_src preset 1k
Vstby stby_src 0 0
Rstby stby_src stby 1k

* A: FILTER ADMITTANCE, VCTRL held by a source; PRESET from its own control
Vhold_a vctrl_a 0 dc 0.85 ac 1
xbias_a low ib_a vpreset_a vdd 0 bias
Vib_a ib_a 0 1.0
xlpf_a vctrl_a vpreset_a low preset vdd 0 lpf

* B: SEARCH SWITCH AND VPRESET SOURCE, VCTRL held at the low end of the control range
Vhold_b vctrl_b 0 0.45
xbias_b low ib_b vpreset_b vdd 0 bias
Vib_b ib_b 0 1.0
xlpf_b vctrl_b vpreset_b high low vdd 0 lpf

* C: VPRESET UNLOADED but for the search switch, off
xbias_c low ib_c vpreset_c vdd 0 bias
Vib_c ib_c 0 1.0
Xsw_c vpreset_c low vpreset_c_off 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; search switch load

* D: THE HELD NODE, everything on VCTRL with the pump frozen; STBY from its own control
* The ring and pump are as in the loop; the node gains i(vhold_d) from their leakage.
Vhold_d vctrl_d 0 0.85
xbias_d stby ib_d vpreset_d vdd 0 bias
xlpf_d vctrl_d vpreset_d low low vdd 0 lpf
xpfd_d low low low high low low ib_d high low low vctrl_d hold_d vdd vdd 0 pfd_cp
Chold_d hold_d 0 5f
xring_d vctrl_d high low low low low low stby p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring
Cload0 p0 0 10f
Cload45 p45 0 10f
Cload90 p90 0 10f
Cload135 p135 0 10f
Cload180 p180 0 10f
Cload225 p225 0 10f
Cload270 p270 0 10f
Cload315 p315 0 10f

.csparam supply={vdd}

.control
set num_threads=1
echo "name value" > model_blocks.txt

* filter from the admittance at 1 kHz and 100 MHz, as in the filter deck
* R C1 in series, C2 across: the low frequency gives C1 + C2; at 100 MHz R and C1 split.
* Both frequencies come from one analysis (three points: ngspice gives one for two), so each
* preset level costs one operating point.
foreach preset_level 0 1
  alter vpreset_ctl dc=$preset_level*supply
  ac lin 3 1k 100meg
  let current = i(vhold_a)
  let c_total = -imag(current[0]) / (2*pi*1e3)
  set c_total = "$&c_total"
  let w_high = 2*pi*1e8
  let g_high = -real(current[2])
  let b_high = -imag(current[2])
  let x1 = 1/(w_high*($c_total - b_high/w_high))
  let r_ohm = (1 + (x1*g_high)^2)/g_high
  let c2 = (b_high - x1/(r_ohm^2 + x1^2)) / w_high
  let c1 = $c_total - c2
  if $preset_level = 0
    echo "filter_r_ohm $&r_ohm" >> model_blocks.txt
    echo "filter_c1_f $&c1" >> model_blocks.txt
    echo "filter_c2_f $&c2" >> model_blocks.txt
  else
    echo "preset_r_ohm $&r_ohm" >> model_blocks.txt
  end
end
alter vpreset_ctl dc=0

* search path and VPRESET
op
let vpreset = v(vpreset_c)
let search_r = (vpreset - 0.45) / i(vhold_b)
echo "vpreset_v $&vpreset" >> model_blocks.txt
echo "search_r_ohm $&search_r" >> model_blocks.txt

* held node, ring running and in standby
let leak_hold = i(vhold_d)
echo "leak_hold_a $&leak_hold" >> model_blocks.txt
alter vstby dc=$&supply
op
let leak_standby = i(vhold_d)
echo "leak_standby_a $&leak_standby" >> model_blocks.txt
.endc

.end
