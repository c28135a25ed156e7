* Stand-in for the bias block in pfd_cp's own sign-off, so that its detector bench holds drawn
* cells only; chequad's benches use the bias block itself. It sinks the block's pump reference
* at tt, 10.3 uA (bias bench, schematic), at every corner, where the block gives 6.6 uA at ss
* and 14.2 uA at ff, -40 C. VPRESET is the block's 0.85 V behind 50 kOhm; STBY is not used.
.subckt bias STBY IB_CP VPRESET VDD VSS
Iref IB_CP VSS 10.3u                ; sinks the pump reference, as the block's NMOS output does
Vpreset vp VSS 0.85
Rpreset vp VPRESET 50k
.ends bias
