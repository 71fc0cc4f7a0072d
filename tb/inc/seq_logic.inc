* ANCREL bench fragment: the sequencer in co-simulation
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/ancrel_seq.vvp"]
.model seq_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
* RST_N pin: the bench source through 1 kohm into the input buffer
rrst rstn_src rstn_pin 1k
xbrst rstn_b rstn_pin vddl 0 sg13g2_buf_1
xbcmp cmp_b cmp_l vddl 0 sg13g2_buf_1
xbok ok_b ok_l vddl 0 sg13g2_buf_1
aseq_in [clk_src rstn_b ok_b cmp_b] [d_clk d_rstn d_ok d_cmp] seq_in
aseq [d_clk d_rstn d_ok d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_pgood] seq_vlog
aseq_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_pgood] [q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_cal q_pgood] seq_out
* output drivers of the logic onto the macro's pins
xbt5 trim_l5 q_t5 vddl 0 sg13g2_buf_2
xbt4 trim_l4 q_t4 vddl 0 sg13g2_buf_2
xbt3 trim_l3 q_t3 vddl 0 sg13g2_buf_2
xbt2 trim_l2 q_t2 vddl 0 sg13g2_buf_2
xbt1 trim_l1 q_t1 vddl 0 sg13g2_buf_2
xbt0 trim_l0 q_t0 vddl 0 sg13g2_buf_2
xbcal cal_l q_cal vddl 0 sg13g2_buf_2
xbpg pgood q_pgood vddl 0 sg13g2_buf_2
* PGOOD pin load: an input of the user's logic and 100 um of route
xcw_pg pgood 0 cparasitic c=20f
