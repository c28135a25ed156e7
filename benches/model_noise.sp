* model_noise: device noise into the held ring nodes over the cycle, of the pump with each switch on, the filter and the output buffer
* model.sh appends this to the ring deck's circuit with the preset band and control voltage
* (.csparam band, vctrl), the pump code for 625 MHz (.param icp_code) and, after the .control
* line, the ring nodes' voltages at 16 phases from the kick deck (compose bias_a0 ... bias_b3).
* Every analysis writes its spectral densities, one column a device and noise mechanism, into
* its own noise_*.txt.

* KLU breaks .noise, so this deck sets the sparse solver for itself.
.option sparse

* RING NODES HELD, each through a sensing CCVS that gives its current as a voltage
Vhold_a0 xring.a0 0 dc 0
Vhold_a1 xring.a1 0 dc 0
Vhold_a2 xring.a2 0 dc 0
Vhold_a3 xring.a3 0 dc 0
Vhold_b0 xring.b0 0 dc 0
Vhold_b1 xring.b1 0 dc 0
Vhold_b2 xring.b2 0 dc 0
Vhold_b3 xring.b3 0 dc 0
Hsense_a0 sense_a0 0 vhold_a0 1
Hsense_a1 sense_a1 0 vhold_a1 1
Hsense_a2 sense_a2 0 vhold_a2 1
Hsense_a3 sense_a3 0 vhold_a3 1
Hsense_b0 sense_b0 0 vhold_b0 1
Hsense_b1 sense_b1 0 vhold_b1 1
Hsense_b2 sense_b2 0 vhold_b2 1
Hsense_b3 sense_b3 0 vhold_b3 1

* NOISE INPUT
* .noise needs an input source with an AC value; this one drives nothing but its resistor.
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* PUMP AND ITS OWN BIAS BLOCK, output held at the lock voltage
* The pump's schematic: the extraction adds capacitance only, which leaves its noise below
* 100 MHz alone. The switch inputs are set by the control block.
Vpump_up pump_up_source 0 dc 0
Vpump_dn pump_dn_source 0 dc 0
Rpump_up pump_up_source pump_up 1k
Rpump_dn pump_dn_source pump_dn 1k
Vpump_en pump_en_source 0 dc {vdd}
Rpump_en pump_en_source pump_en 1k
Vpump_icp2 pump_icp2_source 0 dc {vdd*floor(icp_code/4)}
Vpump_icp1 pump_icp1_source 0 dc {vdd*(floor(icp_code/2)-2*floor(icp_code/4))}
Vpump_icp0 pump_icp0_source 0 dc {vdd*(icp_code-2*floor(icp_code/2))}
Rpump_icp2 pump_icp2_source pump_icp2 1k
Rpump_icp1 pump_icp1_source pump_icp1 1k
Rpump_icp0 pump_icp0_source pump_icp0 1k
Rpump_stby pump_stby 0 1k
Xpump_bias pump_stby pump_ibias pump_vpreset vdd 0 bias
Cpump_preset pump_vpreset 0 50f
Cpump_ibias pump_ibias 0 20f
Xpump pump_up pump_dn pump_en pump_icp2 pump_icp1 pump_icp0 pump_ibias pump_out vdd 0 cp
Vpump_out pump_out 0 dc {vctrl}
Hsense_pump sense_pump 0 vpump_out 1

* FILTER, pump open
* The 1 GOhm path only sets VCTRL's operating point: its corner with C1 and C2 is near 30 Hz.
Rfilter_search filter_search 0 1k
Rfilter_preset filter_preset 0 1k
Vfilter_vpreset filter_vpreset 0 dc {vctrl}
Xfilter filter_vctrl filter_vpreset filter_search filter_preset vdd 0 lpf
Rfilter_dc filter_vctrl filter_dc 1G
Vfilter_dc filter_dc 0 dc {vctrl}

* OUTPUT BUFFER into 100 fF at trim code 32, its input held at its threshold
* The gate ahead of it is left out: it holds a latch, and a DC sweep of the whole path jumps
* across the threshold.
Vpath_in path_in 0 dc 0.9 ac 1
Vpath_high path_high_source 0 dc {vdd}
Rpath_high path_high_source path_high 1k
Rpath_low path_low 0 1k
Xpath_buffer path_in path_high path_low path_low path_low path_low path_low path_out vdd 0 outbuf
Cpath_out path_out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* PRESET BAND AND CONTROL VOLTAGE, ring running
let level5 = supply * (floor(band / 32) - 2 * floor(band / 64))
let level4 = supply * (floor(band / 16) - 2 * floor(band / 32))
let level3 = supply * (floor(band / 8) - 2 * floor(band / 16))
let level2 = supply * (floor(band / 4) - 2 * floor(band / 8))
let level1 = supply * (floor(band / 2) - 2 * floor(band / 4))
let level0 = supply * (band - 2 * floor(band / 2))
alter vband5 dc = $&level5
alter vband4 dc = $&level4
alter vband3 dc = $&level3
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0
alter @vctrl[pwl] = [ 0 $&vctrl 1 $&vctrl ]
alter @vstby[pulse] = [ 0 0 0.3n 50p 50p 1 2 ]
let search = vector(4)

* RING: the current noise into each held node at each bias point
* 10 kHz to 100 MHz, three points a decade; the lowest decade gives the flicker slope.
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach node a0 a1 a2 a3 b0 b1 b2 b3
    let level = bias_{$node}[$point]
    alter vhold_$node dc = $&level
  end
  foreach node a0 a1 a2 a3 b0 b1 b2 b3
    noise v(sense_$node) vnoise_in dec 3 1e4 1e8 1
    setplot noise1
    wrdata noise_ring_{$node}_{$point}.txt all
    destroy all
  end
end

* PUMP with UP on, then with DN on
alter vpump_up dc = $&supply
noise v(sense_pump) vnoise_in dec 3 1e4 1e8 1
setplot noise1
wrdata noise_pump_up.txt all
destroy all
alter vpump_up dc = 0
alter vpump_dn dc = $&supply
noise v(sense_pump) vnoise_in dec 3 1e4 1e8 1
setplot noise1
wrdata noise_pump_dn.txt all
destroy all

* FILTER: voltage noise at VCTRL with the pump open
noise v(filter_vctrl) vnoise_in dec 3 1e4 1e8 1
setplot noise1
wrdata noise_filter.txt all
destroy all

* OUTPUT BUFFER
* A DC sweep finds the threshold within 20 mV and 40 halvings of the input by op hold it within
* a microvolt; the input-referred density is read there, with the output's level written
* beside it to show that the buffer is not saturated. The search is kept in one vector made
* before any analysis, which an indexed let writes in place: low, high, level and whether the
* output falls as the input rises.
* The trim switches sit at zero drain bias, where the kit's channel-noise form (tnoimod 1) gave
* NaN for the on switch at ff, -40 C; the charge-based form gives the channel's thermal noise
* there (at ss the two agree within 7% for that switch). Each switch has its own model copy.
foreach switch xs0 xs1 xs2 xs3 xs4 xs5
  altermod m.xpath_buffer.{$switch}.msky130_fd_pr__nfet_01v8 tnoimod=0
end
let half = supply / 2
dc vpath_in 0 $&supply 0.02
meas dc coarse when v(path_out)=$&half
let search[0] = coarse - 0.02
let search[1] = coarse + 0.02
destroy all
let low = search[0]
alter vpath_in dc = $&low
op
let search[3] = v(path_out) gt half
destroy all
let iteration = 0
while iteration lt 40
  let middle = (search[0] + search[1]) / 2
  alter vpath_in dc = $&middle
  op
  let search[2] = v(path_out)
  destroy all
  let move_low = (search[2] gt half) * search[3] + (search[2] lt half) * (1 - search[3])
  if move_low gt 0.5
    let search[0] = middle
  else
    let search[1] = middle
  end
  let iteration = iteration + 1
end
let threshold = search[0]
let level = search[2]
echo "threshold_v output_v" > noise_path_threshold.txt
echo "$&threshold $&level" >> noise_path_threshold.txt
alter vpath_in dc = $&threshold
noise v(path_out) vpath_in dec 3 1e4 1e10 1
setplot noise1
wrdata noise_path.txt all
destroy all
.endc
.end
