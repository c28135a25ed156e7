.include pfd_cell.spice
.include hold.spice
.include cp.spice

.subckt pfd_cp REF FB FB270 ICP2 ICP1 ICP0 IBIAS FREEZE ARM CLR VCTRL HOLD VDD VSS

* DETECTOR CELLS
xup_cell REF FB UP VDD VSS pfd_cell
xdn_cell FB REF DN VDD VSS pfd_cell

* MISSING REFERENCE
xhold FB270 DN ARM CLR HOLD VDD VSS hold

* PUMP INPUTS, one gate deep on both sides
xup_inv UP UP_B VDD VSS pfd_inv wn=1.26 wp=2.52
xdn_inv DN DN_B VDD VSS pfd_inv wn=1.26 wp=2.52
xup_or UP_B FORCE_B UP_P VDD VSS pfd_nand2 wn=2.52 wp=2.52
xdn_or DN_B VDD DN_P VDD VSS pfd_nand2 wn=2.52 wp=2.52

* PULSE WATCH
* Near half a period neither cell pulses. While disarmed, a cycle without any pulse (seen at
* FB270's rising edge) turns UP on for the high half of the next FB cycle, so a relock never stalls.
xseen_set UP_B DN_B SEEN_B SEEN VDD VSS pfd_nand3
xseen_clr SEEN SEEN_CLR_B SEEN_B VDD VSS pfd_nand2
xnone SEEN_B FB270 ARM NONE VDD VSS pfd_dffr
xforce NONE FB FORCE_B VDD VSS pfd_nand2

* The seen latch clears just after the flip-flop has sampled it.
xclr1 FB270 F1 VDD VSS pfd_inv
xclr2 F1 F2 VDD VSS pfd_inv
xclr3 F2 F3 VDD VSS pfd_inv
xclr4 F3 F4 VDD VSS pfd_inv
xclr5 F4 F5 VDD VSS pfd_inv
xclr6 F5 F6 VDD VSS pfd_inv
xclr7 F6 F7 VDD VSS pfd_inv
xclr8 F7 F8 VDD VSS pfd_inv
xclr9 F8 F9 VDD VSS pfd_inv
xclr_nand F4 F9 SEEN_CLR_B VDD VSS pfd_nand2

* ENABLE AND PUMP
xen FREEZE HOLD EN VDD VSS pfd_nor2
xcp UP_P DN_P EN ICP2 ICP1 ICP0 IBIAS VCTRL VDD VSS cp

* WIRES
Cwire_up UP VSS 2f                                 ; wire estimate: cell to latch and gate
Cwire_dn DN VSS 2f                                 ; wire estimate: cell to latch, hold and gate
Cwire_up_p UP_P VSS 2f                             ; wire estimate: gate to pump
Cwire_dn_p DN_P VSS 2f                             ; wire estimate: gate to pump
Cwire_en EN VSS 2f                                 ; wire estimate: enable to pump
Cwire_vctrl VCTRL VSS 5f                           ; wire estimate: pump drains to the filter pin
.ends pfd_cp
