* Behavioural divide-by-16. Never listed.
.subckt presc16 IN OUT VDD VSS
Ain [IN] [ind] bridge_in
Adiv ind outd div16
Aout [outd] [OUT] bridge_out
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
.ends presc16
