.include ring_stage.spice

* Wire-load scale: 1 for the estimated wiring, 0 for the bare ring
.param ring_wire=1

.subckt ring VCTRL BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 STBY P0 P45 P90 P135 P180 P225 P270 P315 VDD VSS

* STANDBY CONTROL
XSBP STBYB STBY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN STBYB STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSDP STOP STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDN STOP STBYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CONTROL SHIFT
* The control footers of a plain NMOS are nearly off below 0.6 V, so a second footer in each
* half takes VCTRL shifted up by a follower. The shifted footer tunes the lower half of the
* range and the direct ones the upper half, which keeps the gain within about 1.8:1 from 0.45 to
* 1.25 V. The follower sits in its own well so that its shift has no body effect.
XFOL VS VCTRL VSS VS sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold, keeps VS inside the supply at 1.25 V
XRFOL VDD VS VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; about 11 kOhm, 12 to 58 uA over the range, enough that the lower half's gain does not fade early
XCFOL VS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds VS against the footers' gate kicks
Cwire_vs VS VSS {ring_wire*5f} ; shifted control line along the four stages

* CONTROL GATE
* Seven footers of each kind sit on VCTRL and VS through standby, so leaving it takes no charge
* from the filter. Only stage 0's B-half footers must be off while B0 is clamped high, so they
* alone take VCTRL and VS through transmission gates and are pulled off in standby.
XTGN VCTRL STBYB VC0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; carries no current, only gate charge
XTGP VCTRL STOP VC0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XVCO VC0 STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTSN VS STBYB VS0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTSP VS STOP VS0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XVSO VS0 STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwire_vc VCTRL VSS {ring_wire*5f} ; control line along the four stages
Cwire_vc0 VC0 VSS {ring_wire*1f}  ; local to stage 0
Cwire_vs0 VS0 VSS {ring_wire*1f}

* BAND DRIVERS
XD5P SW5 BAND5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds eight switch gates against the ring's coupling
XD5N SW5 BAND5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4P SW4 BAND4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4N SW4 BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3P SW3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N SW3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2P SW2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N SW2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1P SW1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N SW1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD0P SW0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0N SW0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STAGES
* The loop closes crossed into stage 0. In standby stage 0 loses its A pull-up and its B
* pull-down and is clamped to A0 low, B0 high; the other stages settle from it.
X0 B3 A3 A0 B0 P180 P0 VCTRL VC0 VS VS0 STOP STBYB STOP STBYB SW5 SW4 SW3 SW2 SW1 SW0 VDD VSS ring_stage
X1 A0 B0 A1 B1 P45 P225 VCTRL VCTRL VS VS VSS VDD VSS VDD SW5 SW4 SW3 SW2 SW1 SW0 VDD VSS ring_stage
X2 A1 B1 A2 B2 P270 P90 VCTRL VCTRL VS VS VSS VDD VSS VDD SW5 SW4 SW3 SW2 SW1 SW0 VDD VSS ring_stage
X3 A2 B2 A3 B3 P135 P315 VCTRL VCTRL VS VS VSS VDD VSS VDD SW5 SW4 SW3 SW2 SW1 SW0 VDD VSS ring_stage

.ends ring
