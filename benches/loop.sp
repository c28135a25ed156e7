chequad closed loop at its preset band and control voltage
* The closed-loop script writes the corner's header, the cells and preset.spice ahead of this
* deck. preset.spice defines fref, band5..band0, icp2..icp0, ref_delay, freeze_ns, stby_ns,
* arm_ns, tstop_ns and step_ps, and sets the filter's preset voltage on its two capacitors. For
* the frequency step the script puts a PWL source of the same edges in place of Vref.

* SUPPLIES
* The IP has its own supply source so that power_mw counts the IP alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE DRIVER
Vref refsrc 0 pulse(0 {vdd} {ref_delay} 60p 60p {0.5/fref-60p} {1/fref})
Rref refsrc ref_pad 50
Cpad ref_pad 0 200f
xdrvp1 ref_mid ref_pad vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn1 ref_mid ref_pad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp2 ref ref_mid vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvn2 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire_ref ref 0 20f

* CONTROLS
* Static levels from the logic, each through its driver's resistance.
Vband5 band5_s 0 {vdd*band5}
Vband4 band4_s 0 {vdd*band4}
Vband3 band3_s 0 {vdd*band3}
Vband2 band2_s 0 {vdd*band2}
Vband1 band1_s 0 {vdd*band1}
Vband0 band0_s 0 {vdd*band0}
Rband5 band5_s band5_n 1k
Rband4 band4_s band4_n 1k
Rband3 band3_s band3_n 1k
Rband2 band2_s band2_n 1k
Rband1 band1_s band1_n 1k
Rband0 band0_s band0_n 1k
Vicp2 icp2_s 0 {vdd*icp2}
Vicp1 icp1_s 0 {vdd*icp1}
Vicp0 icp0_s 0 {vdd*icp0}
Ricp2 icp2_s icp2_n 1k
Ricp1 icp1_s icp1_n 1k
Ricp0 icp0_s icp0_n 1k
Vhigh high_s 0 {vdd}
Rhigh high_s high 1k
Rlow low 0 1k
Vstby stby_s 0 pwl(0 {vdd} {stby_ns*1n} {vdd} {stby_ns*1n+60p} 0)
Rstby stby_s stby 1k
Vfreeze freeze_s 0 pwl(0 {vdd} {freeze_ns*1n} {vdd} {freeze_ns*1n+60p} 0)
Rfreeze freeze_s freeze 1k
Varm arm_s 0 pwl(0 0 {arm_ns*1n} 0 {arm_ns*1n+60p} {vdd})
Rarm arm_s arm 1k

* DEVICE UNDER TEST
* Trims at mid code 32; gates open; edge-spacing detector held in reset.
xdut ref band5_n band4_n band3_n band2_n band1_n band0_n icp2_n icp1_n icp0_n
+ high low low low low low high low low low low low
+ high low low low low low high low low low low low
+ stby high low low freeze arm low low low low high low
+ ck_i ck_q ck_ib ck_qb ref_div fb_div cmp_out hold vdd 0 chequad

* LOADS
Cload_i ck_i 0 100f
Cload_q ck_q 0 100f
Cload_ib ck_ib 0 100f
Cload_qb ck_qb 0 100f
Cload_ref_div ref_div 0 5f
Cload_fb_div fb_div 0 5f
Cload_cmp cmp_out 0 5f
Cload_hold hold 0 5f

* Bypass skips a device whose terminal voltages moved less than the tolerances since its last
* evaluation; it shortens the operating point most, the transient by about a fifth.
.options klu bypass=1
.tran {step_ps*1p} {tstop_ns*1n}
.control
* Only what the figures read is kept
save v(ref) v(xdut.fb) v(xdut.vctrl) v(xdut.xlpf.x) v(hold) vdd#branch
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let idd = -i(vdd)
wrdata loop_wave.txt v(ref) v(xdut.fb) v(xdut.vctrl) v(xdut.xlpf.x) v(hold) idd
.endc
.end
