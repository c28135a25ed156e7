* Behavioural ring for closing the loop before the transistor ring exists. Never listed.
.subckt ring VCTRL BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 STBY P0 P45 P90 P135 P180 P225 P270 P315 VDD VSS
Bcode code VSS V = 32*(v(BAND5)>0.9) + 16*(v(BAND4)>0.9) + 8*(v(BAND3)>0.9) + 4*(v(BAND2)>0.9) + 2*(v(BAND1)>0.9) + (v(BAND0)>0.9)
Bfreq freq VSS V = 350e6 * pow(4, v(code)/63) * (1 + 0.11*(v(VCTRL)-0.85)/0.8) * (v(STBY) < 0.9)

* phase in cycles on a 1 F integrator
Gphase VSS phase cur='v(freq)'
Cphase phase VSS 1
Rphase phase VSS 1e12

Bp0 P0 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 0.25))))
Bp45 P45 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 0.375))))
Bp90 P90 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 0.5))))
Bp135 P135 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 0.625))))
Bp180 P180 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 0.75))))
Bp225 P225 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 0.875))))
Bp270 P270 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 1.0))))
Bp315 P315 VSS V = 0.9*(1 + tanh(4*sin(2*pi*(v(phase) - 1.125))))
.ends ring
