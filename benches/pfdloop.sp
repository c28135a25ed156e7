pfdloop: detector and pump driven as the loop drives them, the circuit of the model's detector decks

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE PAD, as the loop bench drives REF
.subckt loop_reference_pad IN OUT VDD VSS
Rsource IN pad 50
Cpad pad VSS 200f
xp1 mid pad VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 mid pad VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends loop_reference_pad

* RING TAP, from a ring-like node through the ring's output buffer and the core's clkbuf
* The node's inverter and capacitor give the ring node's edges in the loop at tt (about 190 ps
* rising and 165 ps falling, 20 to 80%), so the tap rises in about 80 ps as P0 does there.
.subckt loop_ring_tap IN OUT VDD VSS
xnode_p node IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnode_n node IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cnode node VSS 20f                ; ring node's edges at tt
xtap_p tap node VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; ring's output buffer
xtap_n tap node VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xgate tap VDD gated VDD VSS outgate
Cgated gated VSS 5f               ; output buffer input
xbuf1_p mid tap VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1_n mid tap VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2_p OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuf2_n OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwire_mid mid VSS 1f
.ends loop_ring_tap

* PRESCALER BUFFER INPUT, the other load on REF and FB in the core
.subckt bench_buffer_input IN VDD VSS
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cmid mid VSS 3f                   ; its second stage
.ends bench_buffer_input

* CLOCKS, 60 ps edges at the sources; the control block writes each cycle's edges
Vref ref_src 0 pwl(0 0 1 0)
Vfb fb_src 0 pwl(0 0 1 0)
Vfb270 fb270_src 0 pwl(0 0 1 0)
xref_pad ref_src ref vdd 0 loop_reference_pad
xfb_tap fb_src fb vdd 0 loop_ring_tap
xfb270_tap fb270_src fb270 vdd 0 loop_ring_tap
xref_load ref vdd 0 bench_buffer_input
xfb_load fb vdd 0 bench_buffer_input
Cwire_ref ref 0 20f               ; the loop bench's REF wire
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
.save v(vdd) i(vctrl) v(ref) v(fb) v(hold) v(xdut.up) v(xdut.dn)
