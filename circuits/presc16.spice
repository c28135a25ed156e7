.include tspc_div2.spice

.subckt presc16 IN OUT VDD VSS
XDIV1 IN DIV2 VDD VSS tspc_div2
XDIV2 DIV2 DIV4 VDD VSS tspc_div2
XDIV3 DIV4 DIV8 VDD VSS tspc_div2
XDIV4 DIV8 OUT VDD VSS tspc_div2
.ends presc16
