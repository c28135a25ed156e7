* Behavioural edge-spacing detector: idle outputs. Never listed.
.subckt qed I Q IB QB SEL1 SEL0 CHOP RST OUTP OUTN VDD VSS
Rp OUTP VSS 100k
Rn OUTN VSS 100k
.ends qed
