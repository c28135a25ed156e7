.include pfd_gates.spice
.include pfd_cell.spice
.include hold.spice
.include cp.spice

.subckt pfd_cp REF FB FB270 ICP2 ICP1 ICP0 IBIAS FREEZE ARM CLR VCTRL HOLD VDD VDDCP VSS

* DETECTOR CELLS
xup_cell REF FB UP VDD VSS pfd_cell
xdn_cell FB REF DN VDD VSS pfd_cell

* MISSING REFERENCE
xhold FB270 C1_D ARM CLR HOLD MISS HOLD_N VDD VSS hold

* PUMP INPUTS, one gate deep on both sides
xup_inv UP UP_B VDD VSS pfd_inv wn=1.26 wp=2.52
xdn_inv DN DN_B VDD VSS pfd_inv wn=1.26 wp=2.52
xup_or UP_B FORCE_UP_B UP_P VDD VSS pfd_nand2 wn=2.52 wp=2.52
xdn_or DN_B FORCE_DN_B DN_P VDD VSS pfd_nand2 wn=2.52 wp=2.52

* REFERENCE WATCH
* Each REF rising edge clears a two-stage count of FB270 edges. C1 low at an FB270 edge means
* that REF rose in the cycle just ended; C2 high means that two FB270 edges passed without one.
xref_inv REF REF_B VDD VSS pfd_inv wn=0.84 wp=1.68 ; REF then carries FB's load
xref_d1 REF_B R1 VDD VSS pfd_inv
xref_d2 R1 R2 VDD VSS pfd_inv
xref_d3 R2 R3 VDD VSS pfd_inv
xref_d4 R3 R4 VDD VSS pfd_inv
xref_d5 R4 R5 VDD VSS pfd_inv
xref_d6 R5 R6 VDD VSS pfd_inv
xref_d7 R6 R7 VDD VSS pfd_inv
xref_d8 R7 R8 VDD VSS pfd_inv
xref_d9 R8 REF_LATE VDD VSS pfd_inv
xref_pulse REF_B REF_LATE REF_PULSE VDD VSS pfd_nor2 wn=0.84 wp=3.36 ; nine gates wide

* The NOR alone rose too slowly on the drawn stages' load, so the clear is buffered.
xref_pulse_inv REF_PULSE REF_PULSE_B VDD VSS pfd_inv wn=0.84 wp=1.68
xref_rose REF_PULSE_B REF_ROSE VDD VSS pfd_inv wn=1.68 wp=3.36 ; clears both stages
xcount1 VDD FB270 REF_ROSE C1 VDD VSS pfd_dffr qn=0.84 qp=3.36 ; fast clear for the hold sample

* C1 raced the flip-flops that sample it on the same FB270 edge at ff, so they take it
* delayed. The delay is skewed: C1's fall passes fast, its rise after the edge slowly.
xwatch_b C1 C1_B VDD VSS pfd_inv wn=0.42 wp=1.68
xwatch_d C1_B C1_D VDD VSS pfd_inv wn=1.26 wp=0.84
xcount2 C1_D FB270 REF_ROSE C2 VDD VSS pfd_dffr

* PULSE WATCH
* Near half a period neither cell pulses. A cycle in which REF rose and neither cell pulsed
* (seen at FB270's rising edge) turns the pump on for the high half of the next FB cycle, armed
* or not. A stuck reference never rises, so it pumps nothing.
xseen_set UP_B DN_B SEEN_B SEEN VDD VSS pfd_nand3
xseen_clr SEEN SEEN_CLR_B SEEN_B VDD VSS pfd_nand2
xnone_d SEEN C1_D NONE_D VDD VSS pfd_nor2
xnone NONE_D FB270 CLR NONE VDD VSS pfd_dffr        ; CLR clears it with the hold latch

* The seen latch clears just after the flip-flops have sampled it.
xclr1 FB270 F1 VDD VSS pfd_inv
xclr2 F1 F2 VDD VSS pfd_inv
xclr3 F2 F3 VDD VSS pfd_inv
xclr4 F3 F4 VDD VSS pfd_inv
xclr5 F4 F5 VDD VSS pfd_inv
xclr6 F5 F6 VDD VSS pfd_inv
xclr7 F6 F7 VDD VSS pfd_inv
xclr8 F7 F8 VDD VSS pfd_inv
xclr9 F8 F9 VDD VSS pfd_inv
xclr_nand F4 F9 SEEN_CLR_B VDD VSS pfd_nand2 wn=2.52 wp=2.52 ; at minimum its five-gate pulse left the seen latch half cleared at sf, 125 C

* DIRECTION OF THE FORCED PULSE
* FB high when REF rises means that FB leads, so the forced pulse is DN; otherwise UP. The short
* way turns half a period from the lock point, which now lies 0 to 35 ps after zero phase, so the
* decision must fall that much after half a period. With the clock inverter at minimum length
* the flip-flop sampled 45 to 85 ps early (its setup time, longest at ss, 125 C). Its first clock
* inverter at 0.4 um delays the decision with the gate delays that set the setup time: on the
* drawn block it turns 14 ps before to 2 ps after half a period from the lock point (pfddir).
xdir FB REF VSS LAGS VDD VSS pfd_dffr ck=0.84 ckl=0.4 ; twice-minimum width: a lighter load on REF moves the lock point
xdir_inv LAGS LEADS VDD VSS pfd_inv
xforce_up NONE LEADS FB FORCE_UP_B VDD VSS pfd_nand3
xforce_dn NONE LAGS FB FORCE_DN_B VDD VSS pfd_nand3

* ENABLE AND PUMP
* While disarmed the pump also opens on C2. MISS reaches the enable in one gate, so a missing
* reference opens the pump before the sticky latch has settled.
xarm_inv ARM ARM_B VDD VSS pfd_inv
xstop C2 ARM_B STOP_B VDD VSS pfd_nand2
xfreeze_inv FREEZE FREEZE_B VDD VSS pfd_inv
xoff FREEZE_B STOP_B HOLD_N OFF VDD VSS pfd_nand3
xen MISS OFF EN VDD VSS pfd_nor2 wn=2.52 wp=2.52 ; strong fall, a slow rise only on re-enable
* The pump has its own supply pin, VDDCP, so that the logic's edges do not reach its wells,
* sources and replica amplifier through a shared rail. Its ground has no pin of its own: the
* p-substrate joins every substrate tap, so a second ground pin would be shorted to VSS. The
* pump's ground instead runs on its own strap to the VSS pin, apart from the logic's rails.
xcp UP_P DN_P EN ICP2 ICP1 ICP0 IBIAS VCTRL VDDCP VSS cp

.ends pfd_cp
