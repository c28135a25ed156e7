* TRANSMISSION GATE
.subckt pfd_tgate A Z EN EN_B VDD VSS
xn A EN Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xp A EN_B Z VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
.ends pfd_tgate

* RISING-EDGE FLIP-FLOP WITH ASYNCHRONOUS CLEAR
.subckt pfd_dffr D CK R Q VDD VSS
xck_inv CK CK_B VDD VSS pfd_inv
xck_buf CK_B CK_I VDD VSS pfd_inv

* MASTER, transparent while CK is low
* The clear must set M_B high, so a clear released while CK is high leaves Q low.
xr_inv R R_B VDD VSS pfd_inv
xt1 D M CK_B CK_I VDD VSS pfd_tgate
xm_nand M R_B M_B VDD VSS pfd_nand2
xm_fb M_B M_FB VDD VSS pfd_inv
xt2 M_FB M CK_I CK_B VDD VSS pfd_tgate

* SLAVE, transparent while CK is high
xt3 M_B S CK_I CK_B VDD VSS pfd_tgate
xs_nor S R Q VDD VSS pfd_nor2
xs_fb Q S_FB VDD VSS pfd_inv
xt4 S_FB S CK_B CK_I VDD VSS pfd_tgate
.ends pfd_dffr

* MISSING-REFERENCE HOLD LATCH
.subckt hold FB DN ARM CLR HOLD VDD VSS

* CLEAR WHILE DISARMED OR CLEARED
xclr_inv CLR CLR_B VDD VSS pfd_inv
xrst ARM CLR_B RESET VDD VSS pfd_nand2

* STICKY SAMPLE OF DN
* D is DN or HOLD, so once set the latch stays set while FB keeps running.
xd_nor DN HOLD_I D_B VDD VSS pfd_nor2
xd_inv D_B D VDD VSS pfd_inv
xff D FB RESET HOLD_I VDD VSS pfd_dffr

* OUTPUT BUFFER
xo1 HOLD_I HOLD_B VDD VSS pfd_inv
xo2p HOLD HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the enable gate and the logic's synchroniser
xo2n HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_hold_i HOLD_I VSS 1f                          ; wire estimate: flip-flop to its buffer
.ends hold
