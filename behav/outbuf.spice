* Behavioural output buffer. Never listed.
.subckt outbuf IN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD VSS
Bdrive drive VSS V = 0.9*(1 + tanh(10*(v(IN) - 0.9)))
Rout drive OUT 200
.ends outbuf
