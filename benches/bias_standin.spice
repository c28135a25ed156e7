* Stand-in for the bias block in pfd_cp's own sign-off (signoff/pfd_cp.toml), so that its
* detector bench holds drawn cells only. The bias block itself is signed off in chequad's
* configuration, and every chequad bench that holds pfd_cp feeds it from that block.
* The pump reference is the bias block's at tt, 27 C: 10.3 uA into IB_CP (bias bench,
* schematic, signoff sim of the bias bench at tt); at ss it gives 6.6 uA and at ff 14.2 uA
* at -40 C, so this stand-in holds the pump's current at its typical value at every corner.
* VPRESET is the block's 0.85 V behind its 50 kOhm Thevenin source; STBY is not used.
.subckt bias STBY IB_CP VPRESET VDD VSS
Iref IB_CP VSS 10.3u                ; sinks the pump reference, as the block's NMOS output does
Vpreset vp VSS 0.85
Rpreset vp VPRESET 50k
.ends bias
