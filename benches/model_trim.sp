model_trim: output buffer delay at trim codes 0 and 63, for the model's trim LSB

.param period=1.6n

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK, 625 MHz through 1 kOhm into a bench inverter pair
Vck ck_src 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Rck ck_src ck_r 1k
Xck1_n ck_b ck_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck1_p ck_b ck_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2_n ck ck_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xck2_p ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CODES through 1 kOhm
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rlow low_src low 1k
Rhigh high_src high 1k

* BUFFERS behind their gates, at code 0 and code 63, each into 100 fF
Xgate_0 ck vdd in_0 vdd 0 outgate
Xbuf_0 in_0 low low low low low low out_0 vdd 0 outbuf
Cload_0 out_0 0 100f
Xgate_63 ck vdd in_63 vdd 0 outgate
Xbuf_63 in_63 high high high high high high out_63 vdd 0 outbuf
Cload_63 out_63 0 100f

.options method=trap reltol=1e-4
.save v(vdd) v(ck) v(out_0) v(out_63)    ; what the measures read
.control
set num_threads=1
tran 5p 8n
let half = v(vdd)[0]/2
meas tran delay_0 trig v(ck) val=$&half rise=3 targ v(out_0) val=$&half rise=3
meas tran delay_63 trig v(ck) val=$&half rise=3 targ v(out_63) val=$&half rise=3
let lsb = (delay_63 - delay_0)/63
echo "name value" > model_trim.txt
echo "trim_lsb_s $&lsb" >> model_trim.txt
.endc
.end
