.subckt outbuf IN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD VSS

* INPUT STAGE
Xin_n inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sharp edge at the trim driver
Xin_p inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TRIM DRIVER
* Its pull-up sets the step of the rising edge, about 0.7 ps for each fF switched onto trim.
Xdrv_n trim inb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falling edge, untrimmed
Xdrv_p trim inb VDD VDD sky130_fd_pr__pfet_01v8 w=9.8 l=0.15 ad=2.842 as=2.842 pd=20.18 ps=20.18 $ sets 0.89 ps a step at tt

* SWITCHED LOADS, binary weighted
* Bit 0 is a MIM over a second equal MIM that its switch shorts, so it steps by half a unit
* and leaves no floating node at DC.
Xc0a trim c0m sky130_fd_pr__cap_mim_m3_1 w=1 l=1.33
Xc0b c0m VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1.33
Xs0 c0m TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch time constant a few ps
Xc1 trim c1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
Xs1 c1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its bit
Xc2 trim c2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
Xs2 c2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with its bit
Xc3 trim c3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
Xs3 c3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with its bit
Xc4 trim c4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
Xs4 c4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ scaled with its bit
Xc5 trim c5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
Xs5 c5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ scaled with its bit

* OUTPUT STAGES
Xpre_n pre trim VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of about four
Xpre_p pre trim VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xout_n OUT pre VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sharp edges into 100 fF
Xout_p OUT pre VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Cwire_trim trim VSS 3f $ 30 um across the capacitor array
.ends outbuf
