.subckt ring_stage INA INB OUTA OUTB PA PB VC VCB VS VSB HEADA FOOTB CLAMPA CLAMPB SW5 SW4 SW3 SW2 SW1 SW0 VDD VSS

* MAIN INVERTERS
XPA OUTA INA HA VDD sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 ; minimum length, the top band needs the speed
XHA HA HEADA VDD VDD sky130_fd_pr__pfet_01v8 w=17.4 l=0.15 ad=5.046 as=5.046 pd=35.38 ps=35.38 ; three times the inverter, so band 63 clears 800 MHz at ss
XNA OUTA INA FA VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 ; half the PMOS for equal edges
XFA FA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; fixed footer, sets the band's floor and holds the speed at VPRESET
XCA FA VC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; control footer, tunes the upper half of the range, long for flicker
XEA FA VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low threshold, starts the upper half earlier where the shifted footer fades when cold
XDA FA VS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shifted control footer, tunes the lower half

XPB OUTB INB HB VDD sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
XHB HB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=17.4 l=0.15 ad=5.046 as=5.046 pd=35.38 ps=35.38
XNB OUTB INB FB VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XFB FB FOOTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XCB FB VCB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEB FB VCB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDB FB VSB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CROSS-COUPLED PAIR
XLPA OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a seventh of the inverter keeps the halves apart and still lets it switch
XLNA OUTA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPB OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNB OUTB OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STANDBY CLAMPS
* Each half has one clamp of each type so that both halves see the same junctions; the unused
* one is held off.
XKNA OUTA CLAMPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds a stopped node
XKPA OUTA VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNB OUTB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPB OUTB CLAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CAPACITOR BANDS, A HALF
* A set band bit opens its switch, so the frequency rises with the code. The least bit is a
* MIM cap over a second one that its switch shorts, because one minimum MIM cap is too large a
* step. The upper caps are a few percent above binary because the off-state junctions and the
* on-resistance of their switches take a share of each; the excess keeps the order at slow and
* cold.
XA0 OUTA MA0 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.1
XA0L MA0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=2
XSA0 MA0 SW0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1 OUTA BA1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2
XSA1 BA1 SW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XA2 OUTA BA2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSA2 BA2 SW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XA3 OUTA BA3 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.93
XSA3 BA3 SW3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XA4 OUTA BA4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XSA4 BA4 SW4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
XA5 OUTA BA5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6.07
XSA5 BA5 SW5 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; switch widths grow with their caps

* CAPACITOR BANDS, B HALF
XB0 OUTB MB0 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.1
XB0L MB0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=2
XSB0 MB0 SW0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 OUTB BB1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2
XSB1 BB1 SW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB2 OUTB BB2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSB2 BB2 SW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XB3 OUTB BB3 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.93
XSB3 BB3 SW3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XB4 OUTB BB4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XSB4 BB4 SW4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
XB5 OUTB BB5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6.07
XSB5 BB5 SW5 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38

* OUTPUT BUFFERS
XOPA PA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; drives a gate input and a small inverter
XONA PA OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XOPB PB OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XONB PB OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* WIRE LOADS
Cwire_outa OUTA VSS {ring_wire*20f} ; about 170 um of stage wiring, bank plates and buffer input
Cwire_outb OUTB VSS {ring_wire*20f}

.ends ring_stage
