.include clkbuf.spice

.subckt chequad REF BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 ICP2 ICP1 ICP0
+ TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0 TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0
+ TRIMIB5 TRIMIB4 TRIMIB3 TRIMIB2 TRIMIB1 TRIMIB0 TRIMQB5 TRIMQB4 TRIMQB3 TRIMQB2 TRIMQB1 TRIMQB0
+ STBY GATE_EN SEARCH PRESET FREEZE ARM CLR QED_SEL1 QED_SEL0 QED_CHOP QED_RST CMP_CLK
+ CK_I CK_Q CK_IB CK_QB REF_DIV FB_DIV CMP_OUT HOLD VDD VSS

* BIAS AND LOOP
xbias STBY ib_cp vpreset VDD VSS bias
xpfd REF fb fb270 ICP2 ICP1 ICP0 ib_cp FREEZE ARM CLR vctrl HOLD VDD VDD VSS pfd_cp
xlpf vctrl vpreset SEARCH PRESET VDD VSS lpf
xring vctrl BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 STBY p0 p45 p90 p135 p180 p225 p270 p315 VDD VSS ring

* FEEDBACK TAPS
* Each quadrature phase carries one outgate and one clkbuf, so the four see equal loads.
xfb p0 fb VDD VSS clkbuf
xfb270 p270 fb270 VDD VSS clkbuf
xtap90 p90 tap90 VDD VSS clkbuf
xtap180 p180 tap180 VDD VSS clkbuf
Cwire_tap90 tap90 VSS 12f      ; dummy detector input and wire, as on fb
Cwire_tap180 tap180 VSS 12f    ; dummy detector input and wire, as on fb270
Cwire_fb fb VSS 8f             ; wire estimate: ring edge to detector and prescaler
Cwire_fb270 fb270 VSS 8f       ; wire estimate: ring edge to hold latch
Cwire_vctrl vctrl VSS 10f      ; wire estimate: pump, filter and ring control

* OUTPUT PATHS
xgate_i p0 GATE_EN gated_i VDD VSS outgate
xgate_q p90 GATE_EN gated_q VDD VSS outgate
xgate_ib p180 GATE_EN gated_ib VDD VSS outgate
xgate_qb p270 GATE_EN gated_qb VDD VSS outgate
xbuf_i gated_i TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0 CK_I VDD VSS outbuf
xbuf_q gated_q TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 CK_Q VDD VSS outbuf
xbuf_ib gated_ib TRIMIB5 TRIMIB4 TRIMIB3 TRIMIB2 TRIMIB1 TRIMIB0 CK_IB VDD VSS outbuf
xbuf_qb gated_qb TRIMQB5 TRIMQB4 TRIMQB3 TRIMQB2 TRIMQB1 TRIMQB0 CK_QB VDD VSS outbuf

* EDGE-SPACING DETECTOR
xqed CK_I CK_Q CK_IB CK_QB QED_SEL1 QED_SEL0 QED_CHOP QED_RST qed_p qed_n VDD VSS qed
xcmp CMP_CLK qed_p qed_n CMP_OUT VDD VSS cmp

* PRESCALERS
xrefbuf REF ref_clk VDD VSS clkbuf
xpresc_ref ref_clk REF_DIV VDD VSS presc16
xfbbuf fb fb_clk VDD VSS clkbuf
xpresc_fb fb_clk FB_DIV VDD VSS presc16
Cwire_ref_clk ref_clk VSS 5f   ; wire estimate
Cwire_fb_clk fb_clk VSS 5f     ; wire estimate
.ends chequad
