necpix model: the extraction pulses at the threshold's operating point
* model_parameters.spice (the .model card), levels.spice (threshold, supply
* and charges) and the compiled model are read from the run folder, where this
* deck is run
.include model_parameters.spice
.include levels.spice

vdd vdd 0 {vdd}

* threshold at its operating point, th_local tied to it
vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

* the transistor run's charges through 5 fF from 50 ohm with 100 ps edges:
* q_gain at 0.5 us, q_small at 2 us and q_large at 3.5 us
vinj inj_source 0 pwl(0 0
+ 0.5u 0 0.5001u {-q_gain/5f}
+ 2u {-q_gain/5f} 2.0001u {-(q_gain+q_small)/5f}
+ 3.5u {-(q_gain+q_small)/5f} 3.5001u {-(q_gain+q_small+q_large)/5f})
rinj inj_source inj 50
cinj inj iin 5f

nfrontend iin th_global th_local pre_out aout disc_out vdd 0 frontend
caout aout 0 200f

* the model's nodes hold charges of a few fC, under chgtol's default
.options chgtol=1e-20

.control
pre_osdi necpix_frontend.osdi
set wr_singlescale
set wr_vecnames
tran 0.1n 5u
wrdata model_pulses.txt v(pre_out) v(aout) v(disc_out) v(inj) v(iin)
.endc
.end
