pfdcp: pump charge per cycle against phase, and HOLD on a missing reference

* SUPPLY
Vdd vdd 0 {vdd}

* BENCH DRIVER
* A pulse through 1 kOhm into a NAND and an inverter of kit devices; the enable stops the clock low.
.subckt bench_driver IN ENABLE OUT VDD VSS
Rin IN in_r 1k
Ren ENABLE en_r 1k
xpa mid in_r VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb mid en_r VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna mid in_r stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb stack en_r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; as the core's clock buffer
xno OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bench_driver

* CLOCKS, 625 MHz, 60 ps edges; the control block sets their phases and stops REF
Vref ref_src 0 pulse(0 {vdd} 100p 60p 60p 740p 1.6n)
Vfb fb_src 0 pulse(0 {vdd} 100p 60p 60p 740p 1.6n)
Vfb270 fb270_src 0 pulse(0 {vdd} 1.3n 60p 60p 740p 1.6n)
Vref_en ref_en 0 pulse({vdd} 0 1 60p 60p 1 2)
xref_drv ref_src ref_en ref vdd 0 bench_driver
xfb_drv fb_src vdd fb vdd 0 bench_driver
xfb270_drv fb270_src vdd fb270 vdd 0 bench_driver
Cwire_fb270 fb270 0 8f            ; wire estimate: ring edge to hold latch

* CONTROLS through 1 kOhm
* CLR holds the latches clear through the first cycle, as the logic does when it arms them:
* in the first cycle the later clock has not yet arrived, which looks like a missing edge.
Vicp2 icp2_src 0 {vdd}
Vicp1 icp1_src 0 0
Vicp0 icp0_src 0 0
Vfreeze freeze_src 0 0
Varm arm_src 0 {vdd}
Vclr clr_src 0 pulse({vdd} 0 1.7n 60p 60p 1 2)
Ricp2 icp2_src icp2 1k
Ricp1 icp1_src icp1 1k
Ricp0 icp0_src icp0 1k
Rfreeze freeze_src freeze 1k
Rarm arm_src arm 1k
Rclr clr_src clr 1k

* PUMP BIAS AND CONTROL VOLTAGE
Ibias ibias 0 10u
Vctrl vctrl 0 0.85

* DEVICE UNDER TEST
xdut ref fb fb270 icp2 icp1 icp0 ibias freeze arm clr vctrl hold vdd 0 pfd_cp
Chold hold 0 5f                   ; logic synchroniser input and its wire

.option chgtol=1e-16 klu          ; cycle charges are a few fC, so the default 10 fC tolerance is too coarse
.save v(vdd) i(vctrl) v(ref) v(hold) v(xdut.up) v(xdut.dn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The later of REF and FB starts phi after the earlier, so the first cycle already has both
* edges. The 1 ps sweep is centred on the first upward zero crossing of the 25 ps sweep. A run
* averages two cycles after the first; the full sweeps wait a cycle longer for the latches.
* Steps of 10 ps keep the numerical noise of a cycle's charge near 0.1 fC.
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let period = 1.6e-9
let edge = 60e-12
let width = period/2 - edge
let start = 100e-12
let settled = start + period/2
let finish = start + 5*period/2
let step = 10e-12
let coarse = (vector(25) - 12) * 25
let fine = vector(41) - 20
let centre = 0
let found = 0
let last_charge = 0
let full = vector(32) * 50 - 800

* PHASE SWEEPS
foreach sweep 1 2 3 4
  alter @varm[dc] = $supply
  let settled = start + period/2
  let finish = start + 5*period/2
  let step = 10e-12
  if $sweep = 1
    set file = pfdcp_coarse.txt
    let points = coarse
  end
  if $sweep = 2
    set file = pfdcp_fine.txt
    let points = fine + centre
  end
  if $sweep = 3
    set file = pfdcp_full_disarmed.txt
    let points = full
    alter @varm[dc] = 0
    let settled = start + 2*period
    let finish = start + 4*period
    let step = 40e-12
  end
  if $sweep = 4
    set file = pfdcp_full_armed.txt
    let points = full
    let settled = start + 2*period
    let finish = start + 4*period
    let step = 40e-12
  end
  echo "phi_ps charge_fc hold_v" > $file
  let index = 0
  while index < length(points)
    let phi = points[index] * 1e-12
    let delay_ref = start
    let delay_fb = start + phi
    if phi < 0
      let delay_ref = start - phi
      let delay_fb = start
    end
    let delay_fb270 = delay_fb + 0.75 * period
    alter @vref[pulse] = [ 0 $supply $&delay_ref $&edge $&edge $&width $&period ]
    alter @vfb[pulse] = [ 0 $supply $&delay_fb $&edge $&edge $&width $&period ]
    alter @vfb270[pulse] = [ 0 $supply $&delay_fb270 $&edge $&edge $&width $&period ]
    tran $&step $&finish
    meas tran charge integ i(vctrl) from=$&settled to=$&finish
    meas tran hold_peak max v(hold) from=$&settled to=$&finish
    let charge_fc = charge / 2 * 1e15
    let phi_ps = points[index]
    echo "$&phi_ps $&charge_fc $&hold_peak" >> $file
    if $sweep = 1
      set this_charge = "$&charge_fc"
      set this_phi = "$&phi_ps"
    end
    destroy all
    if $sweep = 1
      if index > 0
        if found = 0
          if last_charge <= 0
            if $this_charge > 0
              let centre = floor($this_phi - 25 - 25 * last_charge / ($this_charge - last_charge) + 0.5)
              let found = 1
            end
          end
        end
      end
      let last_charge = $this_charge
    end
    let index = index + 1
  end
end

* PULSES IN LOCK, for the detector delay
alter @varm[dc] = $supply
let step = 10e-12
let finish = start + 5*period/2
alter @vref[pulse] = [ 0 $supply $&start $&edge $&edge $&width $&period ]
alter @vfb[pulse] = [ 0 $supply $&start $&edge $&edge $&width $&period ]
let delay_fb270 = start + 0.75 * period
alter @vfb270[pulse] = [ 0 $supply $&delay_fb270 $&edge $&edge $&width $&period ]
tran $&step $&finish
wrdata pfdcp_pulses.txt v(xdut.up) v(xdut.dn)
destroy all

* REFERENCE STOPPED LOW after its third pulse, FB running
let stop_time = start + 2.75 * period
let long = 1
alter @vref_en[pulse] = [ $supply 0 $&stop_time $&edge $&edge $&long $&long ]
let hold_finish = start + 6 * period
tran $&step $&hold_finish
wrdata pfdcp_hold.txt v(ref) v(hold)
.endc

.end
