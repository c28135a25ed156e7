* Behavioural output gate. Never listed.
.subckt outgate CK EN OUT VDD VSS
Bout OUT VSS V = v(CK) * (v(EN) > 0.9)
.ends outgate
