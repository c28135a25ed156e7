.subckt tspc_div2 CLK OUT VDD VSS

* INPUT STAGE, FOLLOWS THE STORED BIT WHILE CLK IS LOW
XP1 A Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; series pair sized twice the NMOS
XP2 N1 CLK A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 N1 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum

* PRECHARGED STAGE, EVALUATES WHILE CLK IS HIGH
XP3 N2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; precharge inside half a period at 2.3 GHz
XN2 N2 N1 B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; stacked pair, twice minimum
XN3 B CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT STAGE, TOGGLES Y ON THE RISING EDGE
XP4 Y N2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        ; drives Y, the input stage and the buffer
XN4 Y CLK C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; stacked pair, twice minimum
XN5 C N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT BUFFER
XP6 OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; drives the next stage's four clock gates
XN6 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cwire_y Y VSS 0.5f          ; abutted cell
Cwire_out OUT VSS 1f        ; to the next stage

.ends tspc_div2
