.subckt clkbuf IN OUT VDD VSS
* first stage loads a ring output like an outgate input
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; about 2 fF of gate, like one outgate input
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; p/n 2 for a centred threshold
* second stage drives the detector input and a prescaler
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; fanout 3 from the first stage
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 20 fF edge near 40 ps
Cwire_mid mid VSS 1f                                                                        ; wire estimate: abutted stages
.ends clkbuf
