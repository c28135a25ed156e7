pfdcp: pump charge per cycle against phase around lock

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
* At ff and sf Newton fails from zero and source stepping finds the operating point; it is tried
* straight after Newton, because with bypass gmin stepping ended on a false operating point at ff
* (latches near mid-rail).
.option gminsteps=0
* A node held only by leakage (a cell's output while REF and FB are both low) left source
* stepping without a solution in ss mismatch sample 6's 1 ps sweep, and the transient search took
* over 10 minutes. A 1 TOhm shunt from every node gives it a path; it moves a cycle's charge by
* about 1e-6 fC (1 pA over 1.6 ns).
.option rshunt=1e12
.save v(vdd) i(vctrl) v(ref) v(fb) v(hold) v(xdut.up) v(xdut.dn)
.save v(xdut.xcp.up_sw_b) v(xdut.xcp.up_sw) v(xdut.xcp.dn_sw) v(xdut.xcp.dn_dump)
.save v(xdut.xcp.up_s1) v(xdut.xcp.dn_s1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each run is one transient whose phase is stepped cycle by cycle: cycle k has REF rising at
* start + k T and FB phi after it. In the 25 ps sweep a phase holds for two cycles and in the
* 1 ps sweep for one; the last cycle's charge is integrated from 650 ps before its REF edge,
* where no pulse of +-300 ps flows, and the run ends 650 ps after the last such window. A cell
* remembers the FB edge before, so after a 25 ps step the first cycle is not steady. The 1 ps
* sweep is placed by the 25 ps sweep's zero crossing and keeps the tight tolerance; the 25 ps
* sweep needs less than 0.2 fC and runs at reltol 3e-3. Both need the 10 ps step: 20 ps moved
* charges of the 25 ps sweep by up to 0.4 fC at tt. CLR is high through the first cycle.
* The 25 ps sweep reads about 0.45 fC above the 1 ps sweep at the same phase (tt), so its
* crossing lies 4 to 8.5 ps before the 1 ps sweep's at tt, ss, sf, fs and in the ss samples and
* up to 2.5 ps after it at ff. The 1 ps sweep runs from 12 ps before to 18 ps after it. Neither
* sweep uses device bypass: it shortened the 1 ps sweep by about a quarter, but with it source
* stepping failed at ss and the operating point took minutes in ngspice's transient search.
let supply = @vdd[dc]
set supply = "$&supply"
setplot const
let period = 1.6e-9
let edge = 60e-12
let width = period/2 - edge
let start = 1e-9
let lead = 650e-12
let lead_cycles = 2
set centre_ps = 0

foreach run 1 2
  * PHASES OF THE RUN
  if $run = 1
    let points = (vector(25) - 12) * 25
    let hold_cycles = 2
    option reltol=3e-3 bypass=0
  end
  if $run = 2
    let points = vector(31) - 12 + $centre_ps
    let hold_cycles = 1
    option reltol=1e-3 bypass=0
  end
  let cycles = lead_cycles + length(points) * hold_cycles
  let finish = start + cycles * period

  * EDGES
  * REF and FB start high and fall at 0.1 ns, so that each cell's output is driven at the
  * operating point: with both inputs low it is held only by leakage, and the operating point
  * then falls back to ngspice's transient search, which took 5.5 minutes at ss.
  let ref_pwl = vector(8 * cycles + 6) * 0
  let fb_pwl = vector(8 * cycles + 6) * 0
  let ref_pwl[1] = $supply
  let ref_pwl[2] = 0.1e-9
  let ref_pwl[3] = $supply
  let ref_pwl[4] = 0.1e-9 + edge
  let fb_pwl[1] = $supply
  let fb_pwl[2] = 0.1e-9
  let fb_pwl[3] = $supply
  let fb_pwl[4] = 0.1e-9 + edge
  let fb270_pwl = vector(8 * cycles + 6) * 0
  let fb270_pwl[2] = 0.1e-9
  let fb270_pwl[4] = 0.1e-9 + edge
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
    let base = 8 * cycle + 6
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

  * CHARGE OF EACH PHASE
  * The 1 ps sweep's phases are written as they reach the pins: REF and FB carry equal bench
  * loads but not equal loads in pfd_cp, so the sweep is shifted by the skew of the middle slot.
  let pin_skew_ps = 0
  if $run = 1
    echo "phi_ps charge_fc hold_v" > pfdcp_coarse.txt
  end
  if $run = 2
    echo "phi_ps charge_fc hold_v" > pfdcp_fine.txt
    wrdata pfdcp_pulses.txt v(ref) v(xdut.up) v(xdut.dn)
    let middle = 15
    let rise_ref = start + (lead_cycles + middle) * period
    let ref_from = rise_ref - 100e-12
    let fb_from = rise_ref + points[middle] * 1e-12 - 100e-12
    meas tran ref_pin when v(ref)=$supply/2 rise=1 td=$&ref_from
    meas tran fb_pin when v(fb)=$supply/2 rise=1 td=$&fb_from
    let pin_skew_ps = (fb_pin - ref_pin) * 1e12 - points[middle]
    echo "pin_skew_ps = $&pin_skew_ps"
  end
  let found = 0
  let last_charge = 0
  let lock_slot = 0
  let lock_charge = 1e3
  let slot = 0
  while slot lt length(points)
    let phi_ps = points[slot]
    let from = start + (lead_cycles + (slot + 1) * hold_cycles - 1) * period - lead
    let to = from + period
    meas tran charge integ i(vctrl) from=$&from to=$&to
    meas tran hold_peak max v(hold) from=$&from to=$&to
    let charge_fc = charge * 1e15
    if $run = 1
      echo "$&phi_ps $&charge_fc $&hold_peak" >> pfdcp_coarse.txt
      if slot gt 0
        if found = 0
          if last_charge le 0
            if charge_fc gt 0
              let centre = floor(phi_ps - 25 * charge_fc / (charge_fc - last_charge) + 0.5)
              set centre_ps = "$&centre"
              let found = 1
            end
          end
        end
      end
      let last_charge = charge_fc
    end
    if $run = 2
      let pin_phi_ps = phi_ps + pin_skew_ps
      echo "$&pin_phi_ps $&charge_fc $&hold_peak" >> pfdcp_fine.txt
      if abs(charge_fc) lt lock_charge
        let lock_charge = abs(charge_fc)
        let lock_slot = slot
      end
    end
    let slot = slot + 1
  end

  * PULSE ENDS
  * The 1 ps sweep's cycle that pumps least, from 0.2 ns before its REF edge for one period, on
  * the transient's 10 ps grid
  if $run = 2
    let first = floor((start + (lead_cycles + lock_slot) * period - 200e-12) / 10e-12)
    set first = "$&first"
    linearize v(ref) v(fb) v(xdut.up) v(xdut.dn) v(xdut.xcp.up_sw_b) v(xdut.xcp.up_sw) v(xdut.xcp.dn_sw) v(xdut.xcp.dn_dump) v(xdut.xcp.up_s1) v(xdut.xcp.dn_s1) i(vctrl)
    let last = $first + 160
    if last ge length(time)
      let last = length(time) - 1
    end
    let time_ns = time[$first,last] * 1e9
    let ref_v = v(ref)[$first,last]
    let fb_v = v(fb)[$first,last]
    let up_v = v(xdut.up)[$first,last]
    let dn_v = v(xdut.dn)[$first,last]
    let up_sw_b_v = v(xdut.xcp.up_sw_b)[$first,last]
    let up_sw_v = v(xdut.xcp.up_sw)[$first,last]
    let dn_sw_v = v(xdut.xcp.dn_sw)[$first,last]
    let dn_dump_v = v(xdut.xcp.dn_dump)[$first,last]
    let up_s1_v = v(xdut.xcp.up_s1)[$first,last]
    let dn_s1_v = v(xdut.xcp.dn_s1)[$first,last]
    let ictrl_ua = i(vctrl)[$first,last] * 1e6
    setscale time_ns
    wrdata pfdcp_edges.txt ref_v fb_v up_v dn_v up_sw_b_v up_sw_v dn_sw_v dn_dump_v up_s1_v dn_s1_v ictrl_ua
  end
  destroy all
end
.endc

.end
