* LOGIC GATES OF THE DETECTOR GROUP, device widths as parameters
.subckt pfd_inv IN OUT VDD VSS wn=0.42 wp=0.84 l=0.15
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; p/n 2 for a centred threshold
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_inv

.subckt pfd_nand2 A B OUT VDD VSS wn=0.84 wp=0.84
xpa OUT A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb OUT B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna OUT A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; twice the inverter for the stack
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_nand2

.subckt pfd_nand3 A B C OUT VDD VSS
xpa OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the inverter
xpb OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna OUT A mid1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three times the inverter for the stack
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends pfd_nand3

.subckt pfd_nor2 A B OUT VDD VSS wn=0.42 wp=1.68
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; twice the inverter for the stack
xpb OUT B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna OUT A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; as the inverter
xnb OUT B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_nor2

* TRANSMISSION GATE
.subckt pfd_tgate A Z EN EN_B VDD VSS w=0.42
xn A EN Z VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} ; minimum unless set
xp A EN_B Z VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pfd_tgate

* RISING-EDGE FLIP-FLOP WITH ASYNCHRONOUS CLEAR
.subckt pfd_dffr D CK R Q VDD VSS qn=0.42 qp=1.68 ck=0.42 ws=0.42 ckl=0.15
xck_inv CK CK_B VDD VSS pfd_inv wn={ck} wp={2*ck} l={ckl}
xck_buf CK_B CK_I VDD VSS pfd_inv wn={ck} wp={2*ck}

* MASTER, transparent while CK is low
* The clear must set M_B high, so a clear released while CK is high leaves Q low.
xr_inv R R_B VDD VSS pfd_inv
xt1 D M CK_B CK_I VDD VSS pfd_tgate
xm_nand M R_B M_B VDD VSS pfd_nand2
xm_fb M_B M_FB VDD VSS pfd_inv
xt2 M_FB M CK_I CK_B VDD VSS pfd_tgate

* SLAVE, transparent while CK is high
xt3 M_B S CK_I CK_B VDD VSS pfd_tgate w={ws}
xs_nor S R Q VDD VSS pfd_nor2 wn={qn} wp={qp}
xs_fb Q S_FB VDD VSS pfd_inv
xt4 S_FB S CK_B CK_I VDD VSS pfd_tgate
.ends pfd_dffr

