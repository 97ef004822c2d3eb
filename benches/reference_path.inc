* supplies and references
vdda VDDA 0 pwl(0 0 {t_ramp} {vdd})
vddd VDDD 0 pwl(0 0 {t_ramp} {vddd})
vref1 ref1_source 0 pwl(0 0 {t_ramp} 1.0)
rref1 ref1_source VREF1 0.1
cref1 VREF1 0 100n
vref2 ref2_source 0 pwl(0 0 {t_ramp} 0.2)
rref2 ref2_source VREF2 0.1
cref2 VREF2 0 100n
ibias VDDA IBIAS pwl(0 0 {t_ramp} 10u)
vhold vin_hold 0 0.6
vrst RST_N 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd})

* sparse KLU is about a quarter faster on the whole circuit; no .noise runs here
.option klu

xseq CLK RST_N 0 dec_th1 dec_mid dec_th2
+ code7 code6 code5 code4 code3 code2 code1 code0 done
+ d_smp db_smp d_rst db_rst d_r_top1 db_r_top1 d_r_bot1 db_r_bot1 d_x_th1 db_x_th1
+ d_x_th2 db_x_th2 d_mid_short db_mid_short d_c3_share db_c3_share d_c3_short db_c3_short d_pa_ref db_pa_ref
+ d_pa_top1 db_pa_top1 d_pa_top2 db_pa_top2 d_pb_ref db_pb_ref d_pb_bot2 db_pb_bot2 d_pb_bot1 db_pb_bot1
+ d_sleep_t1 db_sleep_t1 d_sleep_t2 db_sleep_t2 d_sleep_mid db_sleep_mid d_sleep_end db_sleep_end d_t1_top1 db_t1_top1
+ d_t1_bot1 db_t1_bot1 d_t1_top2 db_t1_top2 d_t1_bot2 db_t1_bot2 d_t2_top1 db_t2_top1 d_t2_bot1 db_t2_bot1
+ d_t2_top2 db_t2_top2 d_t2_bot2 db_t2_bot2 d_m_top2 db_m_top2 d_m_bot2 db_m_bot2 d_m_th1 db_m_th1
+ d_m_th2 db_m_th2 d_e_top1 db_e_top1 d_e_bot1 db_e_bot1 d_e_th1 db_e_th1 d_e_th2 db_e_th2
+ d_es_top2 db_es_top2 d_es_bot2 db_es_bot2 d_es_rest db_es_rest d_trim_sw db_trim_sw d_cmp_clk db_cmp_clk
+ VDDD VDDA 0 0 sequencer
xdac VREF1 VREF2 vin_hold top1 bot1 top2 bot2 th1 th2 bo_t1 bo_t2 bo_m bo_e end_in
+ d_rst db_rst d_r_top1 db_r_top1 d_r_bot1 db_r_bot1 d_x_th1 db_x_th1 d_x_th2 db_x_th2
+ d_mid_short db_mid_short d_c3_share db_c3_share d_c3_short db_c3_short
+ d_pa_ref db_pa_ref d_pa_top1 db_pa_top1 d_pa_top2 db_pa_top2
+ d_pb_ref db_pb_ref d_pb_bot2 db_pb_bot2 d_pb_bot1 db_pb_bot1
+ d_t1_top1 db_t1_top1 d_t1_bot1 db_t1_bot1 d_t1_top2 db_t1_top2 d_t1_bot2 db_t1_bot2
+ d_t2_top1 db_t2_top1 d_t2_bot1 db_t2_bot1 d_t2_top2 db_t2_top2 d_t2_bot2 db_t2_bot2
+ d_m_top2 db_m_top2 d_m_bot2 db_m_bot2 d_m_th1 db_m_th1 d_m_th2 db_m_th2
+ d_e_top1 db_e_top1 d_e_bot1 db_e_bot1 d_e_th1 db_e_th1 d_e_th2 db_e_th2
+ d_es_top2 db_es_top2 d_es_bot2 db_es_bot2 d_es_rest db_es_rest d_trim_sw db_trim_sw
+ 0 dac_core
xbuf_th1 th1 bo_t1 bo_t1 db_sleep_t1 ib_th1 VDDA 0 buffer
xbuf_th2 th2 bo_t2 bo_t2 db_sleep_t2 ib_th2 VDDA 0 buffer
xbuf_mid top1 bo_m bo_m db_sleep_mid ib_mid VDDA 0 buffer
xbuf_end end_in bo_e bo_e db_sleep_end ib_end VDDA 0 buffer
xbias IBIAS ib_th1 ib_th2 ib_mid ib_end ib_cmp1 ib_cmp2 ib_cmp3 VDDA 0 bias

* comparator gates on the reference nodes, as in the adc
cgate_th1 th1 0 10f
cgate_mid top1 0 10f
cgate_th2 th2 0 10f
