* rutsar top level, pins as in the pin table of README.md
.subckt rutsar VIN VREF1 VREF2 IBIAS CLK RST_N TRIM
+ TRIM_TH1_5 TRIM_TH1_4 TRIM_TH1_3 TRIM_TH1_2 TRIM_TH1_1 TRIM_TH1_0
+ TRIM_MID_5 TRIM_MID_4 TRIM_MID_3 TRIM_MID_2 TRIM_MID_1 TRIM_MID_0
+ TRIM_TH2_5 TRIM_TH2_4 TRIM_TH2_3 TRIM_TH2_2 TRIM_TH2_1 TRIM_TH2_0
+ CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DONE
+ VDDA VSSA VDDD VSSD

* sampling
xsample VIN vin_hold d_smp db_smp VDDA VSSA sample_switch

* reference dac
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
+ VSSA dac_core

* buffers, each input on its own dac node
xbuf_th1 th1 bo_t1 bo_t1 db_sleep_t1 ib_th1 VDDA VSSA buffer
xbuf_th2 th2 bo_t2 bo_t2 db_sleep_t2 ib_th2 VDDA VSSA buffer
xbuf_mid top1 bo_m bo_m db_sleep_mid ib_mid VDDA VSSA buffer
xbuf_end end_in bo_e bo_e db_sleep_end ib_end VDDA VSSA buffer

* comparators
xcmp_th1 vin_hold th1 d_cmp_clk TRIM_TH1_5 TRIM_TH1_4 TRIM_TH1_3 TRIM_TH1_2 TRIM_TH1_1 TRIM_TH1_0
+ dec_th1 ib_cmp1 VDDA VDDD VSSA comparator
xcmp_mid vin_hold top1 d_cmp_clk TRIM_MID_5 TRIM_MID_4 TRIM_MID_3 TRIM_MID_2 TRIM_MID_1 TRIM_MID_0
+ dec_mid ib_cmp2 VDDA VDDD VSSA comparator
xcmp_th2 vin_hold th2 d_cmp_clk TRIM_TH2_5 TRIM_TH2_4 TRIM_TH2_3 TRIM_TH2_2 TRIM_TH2_1 TRIM_TH2_0
+ dec_th2 ib_cmp3 VDDA VDDD VSSA comparator

xbias IBIAS ib_th1 ib_th2 ib_mid ib_end ib_cmp1 ib_cmp2 ib_cmp3 VDDA VSSA bias

* controller and switch drives
xseq CLK RST_N TRIM dec_th1 dec_mid dec_th2
+ CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DONE
+ d_smp db_smp d_rst db_rst d_r_top1 db_r_top1 d_r_bot1 db_r_bot1 d_x_th1 db_x_th1
+ d_x_th2 db_x_th2 d_mid_short db_mid_short d_c3_share db_c3_share d_c3_short db_c3_short d_pa_ref db_pa_ref
+ d_pa_top1 db_pa_top1 d_pa_top2 db_pa_top2 d_pb_ref db_pb_ref d_pb_bot2 db_pb_bot2 d_pb_bot1 db_pb_bot1
+ d_sleep_t1 db_sleep_t1 d_sleep_t2 db_sleep_t2 d_sleep_mid db_sleep_mid d_sleep_end db_sleep_end d_t1_top1 db_t1_top1
+ d_t1_bot1 db_t1_bot1 d_t1_top2 db_t1_top2 d_t1_bot2 db_t1_bot2 d_t2_top1 db_t2_top1 d_t2_bot1 db_t2_bot1
+ d_t2_top2 db_t2_top2 d_t2_bot2 db_t2_bot2 d_m_top2 db_m_top2 d_m_bot2 db_m_bot2 d_m_th1 db_m_th1
+ d_m_th2 db_m_th2 d_e_top1 db_e_top1 d_e_bot1 db_e_bot1 d_e_th1 db_e_th1 d_e_th2 db_e_th2
+ d_es_top2 db_es_top2 d_es_bot2 db_es_bot2 d_es_rest db_es_rest d_trim_sw db_trim_sw d_cmp_clk db_cmp_clk
+ VDDD VDDA VSSA VSSD sequencer
.ends rutsar
