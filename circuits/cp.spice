* CHARGE PUMP WITH BULK-DRIVEN PMOS SOURCES
.subckt cp UP DN EN ICP2 ICP1 ICP0 IBIAS VCTRL VDDCP VSS

* SWITCH DRIVE
* Each switch gate is four stages from the cell: UP's PMOS switch needs one inversion fewer than
* DN's NMOS switch, so an always-on transmission gate stands in for DN's last inverter.
* The UP path is the stronger one because its switch gates are four 1.5 um PMOS on a 28 um track;
* at DN's sizes the drawn UP switches turned off late and the pump balanced 30 ps off lock.
xup_nand UP EN UP_NAND VDDCP VSS pfd_nand2 wn=3.78 wp=5.04  ; NMOS as wide as row B allows over row C's well
xup_pass UP_NAND UP_SW_B VDDCP VSS VDDCP VSS pfd_tgate w=3.78  ; four 1.5 um PMOS gates and their track
xup_inv UP_SW_B UP_SW VDDCP VSS pfd_inv wn=0.63 wp=1.26      ; half size, a light load on UP_SW_B
xdn_nand DN EN DN_SW_B VDDCP VSS pfd_nand2 wn=2.52 wp=2.52
xdn_inv DN_SW_B DN_SW VDDCP VSS pfd_inv wn=1.26 wp=2.52
* Each dump switch takes its gate from its own switch's gate through one inverter, as on the UP
* side, so the gap with both switches open falls at the pulse's end and its charge goes into DUMP.
xdn_dump_inv DN_SW DN_DUMP VDDCP VSS pfd_inv wn=0.42 wp=0.84

* REFERENCE, 10 uA from the bias block
xib IBIAS IBIAS VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; diode the bias block sinks through
xref_p NREF IBIAS VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; 10 uA copy
xref_n NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; reference of the code legs

* CODE LEGS, a quarter of the pump current
* Even steps of about a tenth of the base (20.7 to 35.7 uA at tt), where the table's codes sit:
* each frequency bin needs its code within about 10% (doc/attempts/loop_bandwidth.rst).
xleg_base PCODE NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA, 20 uA pumped at code 0
xsw2 PCODE ICP2 LEG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg2 LEG2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.92 l=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42   ; 8.6 uA pumped, twice leg1 (0.84 um gave 7.7: the narrow leg1 runs wider than drawn)
xsw1 PCODE ICP1 LEG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg1 LEG1 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; about 4.3 uA pumped, the narrowest leg at 1 um
xsw0 PCODE ICP0 LEG0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg0 LEG0 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 2.2 uA pumped, half leg1 (2 um gave 2.7)

* SOURCE BIASES
xpcode PCODE PCODE VDDCP VDDCP sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; code diode, gate of the UP sources; wide, so the sources stay saturated at 1.25 V, ff hot
xncode_p NCODE PCODE VDDCP VDDCP sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; copy into the sink diode
xncode NCODE NCODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; sink diode; wide, so the sinks stay saturated at 0.45 V, ff hot

* PUMP
* The UP source sits in its own n-well at VB. It is drawn a fifth weaker than the code diode,
* so the replica loop brings it up with a small forward bias and can trim both ways. The pump
* is four slices of the replica's size because wide single devices fall in other model bins.
* Each slice's source has its own switch and dump beside it, so its source node stays short.
* An idle source flows into DUMP, which a follower holds at VCTRL, so the source nodes never
* swing and no charge is shared into VCTRL when a switch closes.
xup_src1 UP_S1 PCODE VDDCP VB sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 ; a replica source, four fifths of a diode
xup_sw1 VCTRL UP_SW_B UP_S1 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; standard device, as short as the DN switch
xup_dump1 DUMP UP_SW UP_S1 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the UP switch
xup_src2 UP_S2 PCODE VDDCP VB sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xup_sw2 VCTRL UP_SW_B UP_S2 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_dump2 DUMP UP_SW UP_S2 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_src3 UP_S3 PCODE VDDCP VB sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xup_sw3 VCTRL UP_SW_B UP_S3 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_dump3 DUMP UP_SW UP_S3 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_src4 UP_S4 PCODE VDDCP VB sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xup_sw4 VCTRL UP_SW_B UP_S4 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_dump4 DUMP UP_SW UP_S4 VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn_src1 DN_S1 NCODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a sink diode
xdn_sw1 VCTRL DN_SW DN_S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the replica switch
xdn_dump1 DUMP DN_DUMP DN_S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the DN switch
xdn_src2 DN_S2 NCODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_sw2 VCTRL DN_SW DN_S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_dump2 DUMP DN_DUMP DN_S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_src3 DN_S3 NCODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_sw3 VCTRL DN_SW DN_S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_dump3 DUMP DN_DUMP DN_S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_src4 DN_S4 NCODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_sw4 VCTRL DN_SW DN_S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_dump4 DUMP DN_DUMP DN_S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMP FOLLOWER
* The reservoir takes each pulse's imbalance, and the follower only restores the average. Two
* diode-output followers, one on PMOS and one on NMOS inputs, share the output; near either end
* of the control range one of them runs out of tail headroom and only its current fades.
xf_tail F_TAIL IBIAS VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; 20 uA
xf_in F_M VCTRL F_TAIL F_TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; well at the source
xf_fb DUMP DUMP F_TAIL F_TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf_dio F_M F_M VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                  ; wide, so its gate stays under VCTRL at 0.45 V, ff hot
xf_mir DUMP F_M VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg_tail G_TAIL NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58            ; 20 uA
xg_in G_M VCTRL G_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg_fb DUMP DUMP G_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg_dio G_M G_M VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58            ; wide, so its gate stays over VCTRL at 1.25 V
xg_mir DUMP G_M VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdump DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                  ; reservoir, 1.8 pF

* REPLICA, a quarter of the pump, both switches on
xrep_src REP_S PCODE VDDCP VB sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 ; own n-well at VB
xrep_psw REP VSS REP_S VDDCP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          ; a quarter of the switch, always on
xrep_nsw REP VDDCP REP_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; a quarter of the switch, always on
xrep_snk REP_N NCODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; one sink diode
xcrep REP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                 ; dominant pole of the replica loop, 0.2 pF so that it follows a 0.1 V step within 0.3 us at code 0, ss cold

* BULK AMPLIFIER
* A PMOS pair covers the low end of the control range and an NMOS pair the high end; their
* currents add in AMP_D. The limiter caps the load current, and so the wells' forward bias, near
* 0.2 V wherever both pairs conduct.
xamp_tail TAIL IBIAS VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18            ; 2 uA
xamp_rep AMP_D REP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; weak inversion, well at the source for common-mode headroom
xamp_ctl AMP_X VCTRL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_dummy AMP_X AMP_X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; as AMP_D, so both inputs see the same drain voltage
xamn_tail NTAIL NREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18          ; 2 uA
xamn_ctl AMN_D VCTRL NTAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamn_rep AMN_X REP NTAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamn_dummy AMN_X AMN_X VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; as AMN_D
xamn_dio AMN_D AMN_D VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamn_mir AMP_D AMN_D VDDCP VDDCP sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; NMOS pair's share into AMP_D
xamp_dio AMP_D AMP_D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_out VB AMP_D LIM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                ; twice the diode, so one pair alone reaches the cap
xamp_lim LIM NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78            ; 4 uA cap
xamp_load VDDCP VB VSS sky130_fd_pr__res_high_po_0p35 l=48                                            ; 50 kOhm
.ends cp
