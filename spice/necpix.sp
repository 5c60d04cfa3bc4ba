.subckt necpix vdda vddd vss sensor th_global th_local enable clk
+ wake_count_11 wake_count_10 wake_count_9 wake_count_8 wake_count_7 wake_count_6
+ wake_count_5 wake_count_4 wake_count_3 wake_count_2 wake_count_1 wake_count_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 aout hit

* input buffers
* The clock goes to the sequencer without a cell: a transistor-level buffer
* on a 40 MHz clock takes most of the time steps of a whole-circuit run.
xin_clk clk vss cparasitic c=3f ; pin and wire load
xin_enable enable_in enable vddd vss sg13g2_buf_1
xin_disc disc_in disc_out vddd vss sg13g2_buf_1
xin_w11 wake_in_11 wake_count_11 vddd vss sg13g2_buf_1
xin_w10 wake_in_10 wake_count_10 vddd vss sg13g2_buf_1
xin_w9 wake_in_9 wake_count_9 vddd vss sg13g2_buf_1
xin_w8 wake_in_8 wake_count_8 vddd vss sg13g2_buf_1
xin_w7 wake_in_7 wake_count_7 vddd vss sg13g2_buf_1
xin_w6 wake_in_6 wake_count_6 vddd vss sg13g2_buf_1
xin_w5 wake_in_5 wake_count_5 vddd vss sg13g2_buf_1
xin_w4 wake_in_4 wake_count_4 vddd vss sg13g2_buf_1
xin_w3 wake_in_3 wake_count_3 vddd vss sg13g2_buf_1
xin_w2 wake_in_2 wake_count_2 vddd vss sg13g2_buf_1
xin_w1 wake_in_1 wake_count_1 vddd vss sg13g2_buf_1
xin_w0 wake_in_0 wake_count_0 vddd vss sg13g2_buf_1

* trim decoder: each magnitude bit enables its group on the side of the sign
xin_t4b trim_positive trim_4 vddd vss sg13g2_inv_1
xin_r3 trim_raise_3 trim_3 trim_positive vddd vss sg13g2_and2_1
xin_r2 trim_raise_2 trim_2 trim_positive vddd vss sg13g2_and2_1
xin_r1 trim_raise_1 trim_1 trim_positive vddd vss sg13g2_and2_1
xin_r0 trim_raise_0 trim_0 trim_positive vddd vss sg13g2_and2_1
xin_l3 trim_lower_3 trim_3 trim_4 vddd vss sg13g2_and2_1
xin_l2 trim_lower_2 trim_2 trim_4 vddd vss sg13g2_and2_1
xin_l1 trim_lower_1 trim_1 trim_4 vddd vss sg13g2_and2_1
xin_l0 trim_lower_0 trim_0 trim_4 vddd vss sg13g2_and2_1

* sequencer, run as its RTL in Icarus
* The bridges switch at mid-supply with 20 ps delays, so the cells on each side
* give the real edges and delays.
.model necpix_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/necpix_seq.vvp"]
.model seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p
.model seq_out dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
aseq_in [clk enable_in wake_in_11 wake_in_10 wake_in_9 wake_in_8 wake_in_7 wake_in_6
+ wake_in_5 wake_in_4 wake_in_3 wake_in_2 wake_in_1 wake_in_0 disc_in]
+ [d_clk d_enable d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_disc] seq_in
aseq [d_clk d_enable d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_disc]
+ [d_bias_en d_armed d_hit] necpix_seq_rtl
aseq_out [d_bias_en d_armed d_hit] [bias_en_out armed_out hit_out] seq_out

* output cells
xout_en en bias_en_out vddd vss sg13g2_buf_2 ; drives the analog switches of every block
xout_enb enb bias_en_out vddd vss sg13g2_inv_1
xout_armed armed armed_out vddd vss sg13g2_buf_1
xout_hit hit hit_out vddd vss sg13g2_buf_1

* analog front-end
xanalog vdda vss en enb sensor th_global th_local
+ trim_raise_3 trim_raise_2 trim_raise_1 trim_raise_0 trim_lower_3 trim_lower_2 trim_lower_1 trim_lower_0
+ aout disc_out necpix_analog

.ends
