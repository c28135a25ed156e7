* RESET-FREE DETECTOR CELL
.subckt pfd_cell A B OUT VDD VSS

* INPUTS, B through six inverters for the delay d
xa_inv A A_B VDD VSS pfd_inv wn=0.84 wp=1.68
xd1 B B1 VDD VSS pfd_inv
xd2 B1 B2 VDD VSS pfd_inv
xd3 B2 B3 VDD VSS pfd_inv
xd4 B3 B4 VDD VSS pfd_inv
xd5 B4 B5 VDD VSS pfd_inv
xd6 B5 B_D VDD VSS pfd_inv

* RATIOED OUTPUT NODE
xm1 X A_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; saturated pull-up; its speed sets the narrowest pulse
xm2 X B_D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; equal W/L gives V_OL near 0.2 V
xm6 X LAG_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; lag compensation, as M2

* LAG COMPENSATION
xm3 LAG A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; released while A is low
xm4 LAG A LAG_N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; set in (1,1)
xm5 LAG_N B_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlag_inv LAG LAG_B VDD VSS pfd_inv
* The keeper holds LAG while A stays high with B toggling (reference stuck high).
xkp LAG LAG_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xkn LAG LAG_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak keeper

* PULSE HOLDS LAG RELEASED
* When A rises while B_D is still high from FB's last edge, M4 and M5 start to set LAG; if B_D
* falls before LAG has flipped, LAG stops half set and the keepers flip it slowly, so X rose and
* was cut again some 150 ps later. That short pulse pumped next to nothing, yet the pulse watch
* counted it as seen (design review D9). Once X has risen, M7 pulls LAG back up, so the cell gives
* a whole pulse or none, and none is forced by the watch.
xm7 LAG OUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; at minimum width X was still cut at sf; yields to M4 and M5 while X falls

* OUTPUT RESTORE
xo1 X OUT_B VDD VSS pfd_inv wn=0.84 wp=1.68        ; light load on the ratioed node
xo2 OUT_B OUT VDD VSS pfd_inv wn=1.68 wp=3.36       ; drives the pump gates and latches
.ends pfd_cell
