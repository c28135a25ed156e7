.subckt lpf VCTRL VPRESET SEARCH PRESET VDD VSS

* LOOP FILTER
XR VCTRL X VSS sky130_fd_pr__res_high_po w=1 l=45  ; 15 kOhm zero resistor, 1 um wide for matching
XC1A X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25    ; C1 as four 1.26 pF squares, 5.1 pF
XC1B X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1C X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1D X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; C2 near C1/20, 0.25 pF

* CONTROL INVERTERS
XSEARCHN SEARCH_B SEARCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, drives two small gates
XSEARCHP SEARCH_B SEARCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRESETN PRESET_B PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRESETP PRESET_B PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SEARCH SWITCH
* Low-threshold devices, because a plain pair of this size reaches 16 kOhm near 1 V,
* where body effect starves both halves. VPRESET's own 100 kOhm still dominates, and
* the narrow drains keep the junction leakage of the held voltage low.
XSEARCHTN VCTRL SEARCH VPRESET VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSEARCHTP VCTRL SEARCH_B VPRESET VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PRESET SWITCH
XPRESETTN VCTRL PRESET X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; under 4 kOhm over the control range
XPRESETTP VCTRL PRESET_B X VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; twice the NMOS for its lower mobility

* WIRE LOADS
Cwire_x X VSS 6f          ; 60 um strap across the C1 squares
Cwire_search_b SEARCH_B VSS 1f   ; local, 10 um
Cwire_preset_b PRESET_B VSS 1f   ; local, 10 um

.ends lpf
