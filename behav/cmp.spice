* Behavioural comparator: idle output. Never listed.
.subckt cmp CLK INP INN OUT VDD VSS
Rout OUT VSS 100k
.ends cmp
