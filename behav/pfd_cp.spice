* Behavioural three-state detector and ideal pump. Never listed.
.subckt pfd_cp REF FB FB270 ICP2 ICP1 ICP0 IBIAS FREEZE ARM CLR VCTRL HOLD VDD VDDCP VSS
Aref [REF FB] [refd fbd] bridge_in
Aup one refd NULL rst up NULL dff
Adn one fbd NULL rst dn NULL dff
Arst [up dn] rst and2
Aone [one_a] [one] tiehigh
Vone one_a VSS 1.8
Aout [up dn] [upa dna] bridge_out
Bicp VSS VCTRL I = (20e-6 + 5.7e-6*(4*(v(ICP2)>0.9) + 2*(v(ICP1)>0.9) + (v(ICP0)>0.9))) * (v(upa) - v(dna)) * (v(FREEZE) < 0.9)
Rhold HOLD VSS 10k
Rbias IBIAS VDD 100k
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.model dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=5e-12 fall_delay=5e-12)
.model and2 d_and(rise_delay=40e-12 fall_delay=40e-12)
.model tiehigh adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.ends pfd_cp
