* MISSING-REFERENCE HOLD LATCH
.subckt hold FB WATCH ARM CLR HOLD MISS HOLD_N VDD VSS

* CLEAR WHILE DISARMED OR CLEARED
xclr_inv CLR CLR_B VDD VSS pfd_inv
xrst ARM CLR_B RESET VDD VSS pfd_nand2

* SAMPLE OF THE REFERENCE WATCH
* WATCH is the watch's first count stage, delayed, so at an FB edge it is high only if no REF
* rose since the last FB edge. MISS feeds the pump's enable directly.
xff WATCH FB RESET MISS VDD VSS pfd_dffr qn=0.84 qp=3.36 ck=1.26 ws=0.84 ; clock, slave and output sized for speed

* STICKY LATCH, set by MISS, cleared with the flip-flop
xset MISS HOLD_I HOLD_N VDD VSS pfd_nor2
xkeep HOLD_N RESET HOLD_I VDD VSS pfd_nor2

* OUTPUT BUFFER
xo1 HOLD_I HOLD_B VDD VSS pfd_inv
xo2p HOLD HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the logic's synchroniser
xo2n HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends hold
