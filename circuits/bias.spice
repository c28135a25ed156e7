.subckt bias STBY IB_CP VPRESET VDD VSS

* BETA MULTIPLIER
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; reference diode, long for low flicker, 0.15 V overdrive
XMN2A VBP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; four copies of MN1, K = 4
XMN2B VBP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2C VBP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2D VBP VBN SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=24                                            ; sets 10 uA
XMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; unity mirror, low threshold for headroom at 1.71 V and -40 C
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* START-UP
* MS1 always conducts a fraction of a microamp. With the core off, VBN is low, KICK
* stays high and MS3 pulls current from VBP into VBN. Once VBN passes a threshold MS2
* pulls KICK low and MS3 turns off for good.
XMS1 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up
XMS2 KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; overpowers MS1 when VBN is up
XMS3 VBP KICK VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; tens of uA of kick to charge the decoupling

* DECOUPLING
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22     ; 1 pF, mirror noise rolled off above about 10 MHz
XCBP VDD VBP sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PUMP REFERENCE VOLTAGE
* VREF is the PNP's Vbe plus a little of the core current across RT. It falls about 1.7 mV/K,
* so the pump current rises when cold, where the ring and detector lose gain. MP4's current and
* RT set that slope and the level together.
XMP4 VREF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; a quarter of the core current
XRT VREF EMITTER VSS sky130_fd_pr__res_high_po w=1 l=42                                     ; 14 kOhm
XQ1 VSS VSS EMITTER sky130_fd_pr__pnp_05v5_W3p40L3p40                                         ; substrate PNP, base and collector grounded
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                           ; 1 pF, rolls off the PNP and mirror noise

* V/R AMPLIFIER
* It holds VR at VREF across RB, five copies of the filter's resistor, so that IB_CP times
* the filter's R is VREF over five and does not follow the resistor's corner or temperature.
XMN5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; 5 uA tail, half of MN1
XMA1 AMP_M VR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; input pair, low threshold for the tail's headroom hot
XMA2 AMP_OUT VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 AMP_M AMP_M VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; mirror load
XMA4 AMP_OUT AMP_M VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAMP VDD AMP_OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                        ; 1.9 pF dominant pole, to VDD so the gate rides the supply
XMO VR AMP_OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; about 10 uA into RB
XRB1 VR RB1 VSS sky130_fd_pr__res_high_po w=1 l=45                                            ; each as the filter's R
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=45
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=45
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=45
XRB5 RB4 VSS VSS sky130_fd_pr__res_high_po w=1 l=45

* PUMP BIAS OUTPUT
* MP3 copies MO's current into a diode of its own, off the decoupled lines, and MN3 sinks it
* from the pump's input diode. STBY is not connected: the pump's reference runs through
* standby, so that the pump's bias has settled when FREEZE falls. FREEZE keeps the pump stopped.
XMP3 VBN_OUT AMP_OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; copy of MO
XMN4 VBN_OUT VBN_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; copy of MN1
XMN3 OUT_DRAIN VBN_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA sink
XMCAS IB_CP VDD OUT_DRAIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; cascode at VDD, holds MN3's drain near 1 V so the current does not follow the port

* PRESET DIVIDER
XRTOP VDD VPRESET VSS sky130_fd_pr__res_high_po w=0.35 l=105     ; 50 kOhm Thevenin source
XRBOT VPRESET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=94

* WIRE LOADS
Cwire_vref VREF VSS 5f        ; 50 um, PNP to the amplifier
Cwire_vr VR VSS 5f            ; 50 um, across the five resistors
Cwire_amp_out AMP_OUT VSS 3f  ; amplifier to the two copies
Cwire_vbn_out VBN_OUT VSS 3f  ; abutted diode and sink
Cwire_ib_cp IB_CP VSS 20f     ; 200 um route to the pump

.ends bias
