* Behavioural bias. Never listed.
.subckt bias STBY IB_CP VPRESET VDD VSS
Gcp IB_CP VSS cur='10e-6 * (v(STBY) < 0.9)'
Vpre pre VSS 0.85
Rpre pre VPRESET 50k
.ends bias
