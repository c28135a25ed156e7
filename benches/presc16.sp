presc16: division by 16 over input frequency from any starting state, power at 625 MHz

.param fin=625e6

* SUPPLIES: THE MEASURED PRESCALER ALONE ON VDD_A
Vdd vdd 0 {vdd}
Vdd_a vdd_a 0 {vdd}

* CLOCK, 10% EDGES THROUGH 1 KOHM INTO A TWO-INVERTER DRIVER EACH
Vclk clk 0 pulse(0 {vdd} 0 {0.1/fin} {0.1/fin} {0.4/fin} {1/fin})

* A starts from its own operating point, B to E from forced states. Each driver sees
* about four times its own gate load, and each output a synchroniser flip-flop (5 fF)
* with 10 fF of wire.
Rsrc_a clk clk_a 1k
Xdrv1p_a mid_a clk_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv1n_a mid_a clk_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv2p_a in_a mid_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv2n_a in_a mid_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_in_a in_a 0 5f
xpresc_a in_a out_a vdd_a 0 presc16
Cload_a out_a 0 15f

Rsrc_b clk clk_b 1k
Xdrv1p_b mid_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv1n_b mid_b clk_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv2p_b in_b mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv2n_b in_b mid_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_in_b in_b 0 5f
xpresc_b in_b out_b vdd 0 presc16
Cload_b out_b 0 15f

Rsrc_c clk clk_c 1k
Xdrv1p_c mid_c clk_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv1n_c mid_c clk_c 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv2p_c in_c mid_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv2n_c in_c mid_c 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_in_c in_c 0 5f
xpresc_c in_c out_c vdd 0 presc16
Cload_c out_c 0 15f

Rsrc_d clk clk_d 1k
Xdrv1p_d mid_d clk_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv1n_d mid_d clk_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv2p_d in_d mid_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv2n_d in_d mid_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_in_d in_d 0 5f
xpresc_d in_d out_d vdd 0 presc16
Cload_d out_d 0 15f

Rsrc_e clk clk_e 1k
Xdrv1p_e mid_e clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv1n_e mid_e clk_e 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv2p_e in_e mid_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv2n_e in_e mid_e 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_in_e in_e 0 5f
xpresc_e in_e out_e vdd 0 presc16
Cload_e out_e 0 15f

* FORCED STATES: ALL LOW, ALL HIGH, ALTERNATE STAGES, MID-RAIL
.ic v(xpresc_b.xdiv1.y)=0 v(xpresc_b.xdiv1.n1)=0 v(xpresc_b.xdiv1.n2)=0 v(xpresc_b.xdiv2.y)=0 v(xpresc_b.xdiv2.n1)=0 v(xpresc_b.xdiv2.n2)=0
.ic v(xpresc_b.xdiv3.y)=0 v(xpresc_b.xdiv3.n1)=0 v(xpresc_b.xdiv3.n2)=0 v(xpresc_b.xdiv4.y)=0 v(xpresc_b.xdiv4.n1)=0 v(xpresc_b.xdiv4.n2)=0
.ic v(xpresc_c.xdiv1.y)={vdd} v(xpresc_c.xdiv1.n1)={vdd} v(xpresc_c.xdiv1.n2)=0 v(xpresc_c.xdiv2.y)={vdd} v(xpresc_c.xdiv2.n1)={vdd} v(xpresc_c.xdiv2.n2)=0
.ic v(xpresc_c.xdiv3.y)={vdd} v(xpresc_c.xdiv3.n1)={vdd} v(xpresc_c.xdiv3.n2)=0 v(xpresc_c.xdiv4.y)={vdd} v(xpresc_c.xdiv4.n1)={vdd} v(xpresc_c.xdiv4.n2)=0
.ic v(xpresc_d.xdiv1.y)={vdd} v(xpresc_d.xdiv1.n1)={vdd} v(xpresc_d.xdiv1.n2)={vdd} v(xpresc_d.xdiv2.y)=0 v(xpresc_d.xdiv2.n1)=0 v(xpresc_d.xdiv2.n2)={vdd}
.ic v(xpresc_d.xdiv3.y)={vdd} v(xpresc_d.xdiv3.n1)={vdd} v(xpresc_d.xdiv3.n2)={vdd} v(xpresc_d.xdiv4.y)=0 v(xpresc_d.xdiv4.n1)=0 v(xpresc_d.xdiv4.n2)={vdd}
.ic v(xpresc_e.xdiv1.y)={vdd/2} v(xpresc_e.xdiv1.n1)={vdd/2} v(xpresc_e.xdiv1.n2)={vdd/2} v(xpresc_e.xdiv2.y)={vdd/2} v(xpresc_e.xdiv2.n1)={vdd/2} v(xpresc_e.xdiv2.n2)={vdd/2}
.ic v(xpresc_e.xdiv3.y)={vdd/2} v(xpresc_e.xdiv3.n1)={vdd/2} v(xpresc_e.xdiv3.n2)={vdd/2} v(xpresc_e.xdiv4.y)={vdd/2} v(xpresc_e.xdiv4.n1)={vdd/2} v(xpresc_e.xdiv4.n2)={vdd/2}

.control
set num_threads=1
set f_max_ok = 0
set ok_300 = 0

* The output must repeat after 16 input periods and invert after 8, with full swing,
* for every starting state. The sweep stops at the first frequency that fails.
foreach f 300 625 1000 1400 1800 2200 2600 3000 3400 3800 4400 5000 6000
  destroy all
  alterparam fin = {$f * 1e6}
  reset
  let period = 1e-6 / $f
  let tstep = period / 50
  let tstop = period * 16 * 4
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  tran $tstep $tstop 0 $tstep

  if $f = 625
    meas tran supply_a avg i(vdd_a) from=$&period to=$tstop
    let power_uw = -supply_a * v(vdd_a)[0] * 1e6
    print power_uw
  end

  let vhalf = v(vdd)[0] / 2
  set vhalf = "$&vhalf"
  linearize v(out_a) v(out_b) v(out_c) v(out_d) v(out_e)
  let last = length(time) - 1
  let first = last - 1600
  set divides = 1
  let level = v(out_a) gt $vhalf
  let base = level[first, first + 799]
  let later16 = level[first + 800, first + 1599]
  let later8 = level[first + 400, first + 1199]
  let miss16 = mean(abs(later16 - base)) * 800
  let miss8 = mean(abs(later8 + base - 1)) * 800
  let swing = vecmax(v(out_a)[first, last]) - vecmin(v(out_a)[first, last])
  if miss16 gt 2 or miss8 gt 80 or swing lt 1.6 * $vhalf
    set divides = 0
  end
  let level = v(out_b) gt $vhalf
  let base = level[first, first + 799]
  let later16 = level[first + 800, first + 1599]
  let later8 = level[first + 400, first + 1199]
  let miss16 = mean(abs(later16 - base)) * 800
  let miss8 = mean(abs(later8 + base - 1)) * 800
  let swing = vecmax(v(out_b)[first, last]) - vecmin(v(out_b)[first, last])
  if miss16 gt 2 or miss8 gt 80 or swing lt 1.6 * $vhalf
    set divides = 0
  end
  let level = v(out_c) gt $vhalf
  let base = level[first, first + 799]
  let later16 = level[first + 800, first + 1599]
  let later8 = level[first + 400, first + 1199]
  let miss16 = mean(abs(later16 - base)) * 800
  let miss8 = mean(abs(later8 + base - 1)) * 800
  let swing = vecmax(v(out_c)[first, last]) - vecmin(v(out_c)[first, last])
  if miss16 gt 2 or miss8 gt 80 or swing lt 1.6 * $vhalf
    set divides = 0
  end
  let level = v(out_d) gt $vhalf
  let base = level[first, first + 799]
  let later16 = level[first + 800, first + 1599]
  let later8 = level[first + 400, first + 1199]
  let miss16 = mean(abs(later16 - base)) * 800
  let miss8 = mean(abs(later8 + base - 1)) * 800
  let swing = vecmax(v(out_d)[first, last]) - vecmin(v(out_d)[first, last])
  if miss16 gt 2 or miss8 gt 80 or swing lt 1.6 * $vhalf
    set divides = 0
  end
  let level = v(out_e) gt $vhalf
  let base = level[first, first + 799]
  let later16 = level[first + 800, first + 1599]
  let later8 = level[first + 400, first + 1199]
  let miss16 = mean(abs(later16 - base)) * 800
  let miss8 = mean(abs(later8 + base - 1)) * 800
  let swing = vecmax(v(out_e)[first, last]) - vecmin(v(out_e)[first, last])
  if miss16 gt 2 or miss8 gt 80 or swing lt 1.6 * $vhalf
    set divides = 0
  end

  if $divides = 0
    set f_fail = $f
    break
  end
  set f_max_ok = $f
  if $f = 300
    set ok_300 = 1
  end
end

let f_max_ok_mhz = $f_max_ok
let div_ok_300 = $ok_300
print f_max_ok_mhz div_ok_300
.endc

.end
