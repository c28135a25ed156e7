* Behavioural filter with ideal switches. Never listed.
.subckt lpf VCTRL VPRESET SEARCH PRESET VDD VSS
R1 VCTRL x 15k
C1 x VSS 5p
C2 VCTRL VSS 0.25p
Ssearch VCTRL VPRESET SEARCH VSS swon
Spreset VCTRL x PRESET VSS swon
.model swon sw(vt=0.9 vh=0.1 ron=100 roff=1e12)
.ends lpf
