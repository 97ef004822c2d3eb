v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vref1}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vref2}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vin_hold}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=top1}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=bot1}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=top2}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=bot2}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=th1}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=th2}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=bo_t1}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=bo_t2}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=bo_m}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=bo_e}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=end_in}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=g_rst}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=gb_rst}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=g_r_top1}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=gb_r_top1}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=g_r_bot1}
C {ipin.sym} -600 -20 0 0 {name=p20 lab=gb_r_bot1}
C {ipin.sym} -600 0 0 0 {name=p21 lab=g_x_th1}
C {ipin.sym} -600 20 0 0 {name=p22 lab=gb_x_th1}
C {ipin.sym} -600 40 0 0 {name=p23 lab=g_x_th2}
C {ipin.sym} -600 60 0 0 {name=p24 lab=gb_x_th2}
C {ipin.sym} -600 80 0 0 {name=p25 lab=g_mid_short}
C {ipin.sym} -600 100 0 0 {name=p26 lab=gb_mid_short}
C {ipin.sym} -600 120 0 0 {name=p27 lab=g_c3_share}
C {ipin.sym} -600 140 0 0 {name=p28 lab=gb_c3_share}
C {ipin.sym} -600 160 0 0 {name=p29 lab=g_c3_short}
C {ipin.sym} -600 180 0 0 {name=p30 lab=gb_c3_short}
C {ipin.sym} -600 200 0 0 {name=p31 lab=g_pa_ref}
C {ipin.sym} -600 220 0 0 {name=p32 lab=gb_pa_ref}
C {ipin.sym} -600 240 0 0 {name=p33 lab=g_pa_top1}
C {ipin.sym} -600 260 0 0 {name=p34 lab=gb_pa_top1}
C {ipin.sym} -600 280 0 0 {name=p35 lab=g_pa_top2}
C {ipin.sym} -600 300 0 0 {name=p36 lab=gb_pa_top2}
C {ipin.sym} -600 320 0 0 {name=p37 lab=g_pb_ref}
C {ipin.sym} -600 340 0 0 {name=p38 lab=gb_pb_ref}
C {ipin.sym} -600 360 0 0 {name=p39 lab=g_pb_bot2}
C {ipin.sym} -600 380 0 0 {name=p40 lab=gb_pb_bot2}
C {ipin.sym} -600 400 0 0 {name=p41 lab=g_pb_bot1}
C {ipin.sym} -600 420 0 0 {name=p42 lab=gb_pb_bot1}
C {ipin.sym} -600 440 0 0 {name=p43 lab=g_t1_top1}
C {ipin.sym} -600 460 0 0 {name=p44 lab=gb_t1_top1}
C {ipin.sym} -600 480 0 0 {name=p45 lab=g_t1_bot1}
C {ipin.sym} -600 500 0 0 {name=p46 lab=gb_t1_bot1}
C {ipin.sym} -600 520 0 0 {name=p47 lab=g_t1_top2}
C {ipin.sym} -600 540 0 0 {name=p48 lab=gb_t1_top2}
C {ipin.sym} -600 560 0 0 {name=p49 lab=g_t1_bot2}
C {ipin.sym} -600 580 0 0 {name=p50 lab=gb_t1_bot2}
C {ipin.sym} -600 600 0 0 {name=p51 lab=g_t2_top1}
C {ipin.sym} -600 620 0 0 {name=p52 lab=gb_t2_top1}
C {ipin.sym} -600 640 0 0 {name=p53 lab=g_t2_bot1}
C {ipin.sym} -600 660 0 0 {name=p54 lab=gb_t2_bot1}
C {ipin.sym} -600 680 0 0 {name=p55 lab=g_t2_top2}
C {ipin.sym} -600 700 0 0 {name=p56 lab=gb_t2_top2}
C {ipin.sym} -600 720 0 0 {name=p57 lab=g_t2_bot2}
C {ipin.sym} -600 740 0 0 {name=p58 lab=gb_t2_bot2}
C {ipin.sym} -600 760 0 0 {name=p59 lab=g_m_top2}
C {ipin.sym} -600 780 0 0 {name=p60 lab=gb_m_top2}
C {ipin.sym} -600 800 0 0 {name=p61 lab=g_m_bot2}
C {ipin.sym} -600 820 0 0 {name=p62 lab=gb_m_bot2}
C {ipin.sym} -600 840 0 0 {name=p63 lab=g_m_th1}
C {ipin.sym} -600 860 0 0 {name=p64 lab=gb_m_th1}
C {ipin.sym} -600 880 0 0 {name=p65 lab=g_m_th2}
C {ipin.sym} -600 900 0 0 {name=p66 lab=gb_m_th2}
C {ipin.sym} -600 920 0 0 {name=p67 lab=g_e_top1}
C {ipin.sym} -600 940 0 0 {name=p68 lab=gb_e_top1}
C {ipin.sym} -600 960 0 0 {name=p69 lab=g_e_bot1}
C {ipin.sym} -600 980 0 0 {name=p70 lab=gb_e_bot1}
C {ipin.sym} -600 1000 0 0 {name=p71 lab=g_e_th1}
C {ipin.sym} -600 1020 0 0 {name=p72 lab=gb_e_th1}
C {ipin.sym} -600 1040 0 0 {name=p73 lab=g_e_th2}
C {ipin.sym} -600 1060 0 0 {name=p74 lab=gb_e_th2}
C {ipin.sym} -600 1080 0 0 {name=p75 lab=g_es_top2}
C {ipin.sym} -600 1100 0 0 {name=p76 lab=gb_es_top2}
C {ipin.sym} -600 1120 0 0 {name=p77 lab=g_es_bot2}
C {ipin.sym} -600 1140 0 0 {name=p78 lab=gb_es_bot2}
C {ipin.sym} -600 1160 0 0 {name=p79 lab=g_es_rest}
C {ipin.sym} -600 1180 0 0 {name=p80 lab=gb_es_rest}
C {ipin.sym} -600 1200 0 0 {name=p81 lab=g_trim_sw}
C {ipin.sym} -600 1220 0 0 {name=p82 lab=gb_trim_sw}
C {iopin.sym} -600 1240 0 0 {name=p83 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=top1}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vssa}
T {mid pair} 20 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l3 lab=bot1}
C {lab_pin.sym} 200 -270 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l5 lab=top2}
C {lab_pin.sym} 400 -270 0 0 {name=l6 lab=vssa}
T {holder pair} 420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C4 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l7 lab=bot2}
C {lab_pin.sym} 600 -270 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C5 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l9 lab=th1}
C {lab_pin.sym} 800 -270 0 0 {name=l10 lab=vssa}
T {threshold pair} 820 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=C6 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l11 lab=th2}
C {lab_pin.sym} 1000 -270 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=C7 model=cap_cmim w=18.65u l=18.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l13 lab=c3a}
C {lab_pin.sym} 1200 -270 0 0 {name=l14 lab=c3b}
T {cth3, sized against the threshold nodes' load} 1220 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=C8 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l15 lab=bot1}
C {lab_pin.sym} 1400 -270 0 0 {name=l16 lab=vssa}
T {matches vtop1's buf_mid and cmp_mid inputs} 1420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mrst_top2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=vref1}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=g_rst}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=top2}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {name=Mrst_top2_da l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l21 lab=vref1}
C {lab_pin.sym} 130 0 0 0 {name=l22 lab=gb_rst}
C {lab_pin.sym} 170 30 0 0 {name=l23 lab=vref1}
C {lab_pin.sym} 170 0 0 0 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mrst_top2_db l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=top2}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=gb_rst}
C {lab_pin.sym} 320 30 0 0 {name=l27 lab=top2}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vssa}
T {pin to node, 0.5 ns with 1 pF} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Mrst_th1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l29 lab=vref1}
C {lab_pin.sym} 480 0 0 0 {name=l30 lab=g_rst}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=th1}
C {lab_pin.sym} 520 0 0 0 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 0 0 0 {name=Mrst_th1_da l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -30 0 0 {name=l33 lab=vref1}
C {lab_pin.sym} 630 0 0 0 {name=l34 lab=gb_rst}
C {lab_pin.sym} 670 30 0 0 {name=l35 lab=vref1}
C {lab_pin.sym} 670 0 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=Mrst_th1_db l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=th1}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=gb_rst}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=th1}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=Mrst_bot2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=vref2}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=g_rst}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=bot2}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 0 0 0 {name=Mrst_bot2_da l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l45 lab=vref2}
C {lab_pin.sym} 1130 0 0 0 {name=l46 lab=gb_rst}
C {lab_pin.sym} 1170 30 0 0 {name=l47 lab=vref2}
C {lab_pin.sym} 1170 0 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=Mrst_bot2_db l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l49 lab=bot2}
C {lab_pin.sym} 1280 0 0 0 {name=l50 lab=gb_rst}
C {lab_pin.sym} 1320 30 0 0 {name=l51 lab=bot2}
C {lab_pin.sym} 1320 0 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mrst_th2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l53 lab=vref2}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=g_rst}
C {lab_pin.sym} 1520 30 0 0 {name=l55 lab=th2}
C {lab_pin.sym} 1520 0 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 0 0 0 {name=Mrst_th2_da l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 0 {name=l57 lab=vref2}
C {lab_pin.sym} 1630 0 0 0 {name=l58 lab=gb_rst}
C {lab_pin.sym} 1670 30 0 0 {name=l59 lab=vref2}
C {lab_pin.sym} 1670 0 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mrst_th2_db l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l61 lab=th2}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=gb_rst}
C {lab_pin.sym} 1820 30 0 0 {name=l63 lab=th2}
C {lab_pin.sym} 1820 0 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=Mr_top1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l65 lab=vref1}
C {lab_pin.sym} 1980 0 0 0 {name=l66 lab=g_r_top1}
C {lab_pin.sym} 2020 30 0 0 {name=l67 lab=top1}
C {lab_pin.sym} 2020 0 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 0 0 0 {name=Mr_top1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -30 0 0 {name=l69 lab=vref1}
C {lab_pin.sym} 2130 0 0 0 {name=l70 lab=gb_r_top1}
C {lab_pin.sym} 2170 30 0 0 {name=l71 lab=vref1}
C {lab_pin.sym} 2170 0 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=Mr_top1_db l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l73 lab=top1}
C {lab_pin.sym} 2280 0 0 0 {name=l74 lab=gb_r_top1}
C {lab_pin.sym} 2320 30 0 0 {name=l75 lab=top1}
C {lab_pin.sym} 2320 0 0 0 {name=l76 lab=vssa}
T {step 1 code 3 copy, stiff against an idle buffer input} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=Mr_bot1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l77 lab=vref2}
C {lab_pin.sym} 2480 0 0 0 {name=l78 lab=g_r_bot1}
C {lab_pin.sym} 2520 30 0 0 {name=l79 lab=bot1}
C {lab_pin.sym} 2520 0 0 0 {name=l80 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 0 0 0 {name=Mr_bot1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 -30 0 0 {name=l81 lab=vref2}
C {lab_pin.sym} 2630 0 0 0 {name=l82 lab=gb_r_bot1}
C {lab_pin.sym} 2670 30 0 0 {name=l83 lab=vref2}
C {lab_pin.sym} 2670 0 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=Mr_bot1_db l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l85 lab=bot1}
C {lab_pin.sym} 2780 0 0 0 {name=l86 lab=gb_r_bot1}
C {lab_pin.sym} 2820 30 0 0 {name=l87 lab=bot1}
C {lab_pin.sym} 2820 0 0 0 {name=l88 lab=vssa}
T {step 1 code 0 copy} 2540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=Mx_th1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l89 lab=vref2}
C {lab_pin.sym} 2980 0 0 0 {name=l90 lab=g_x_th1}
C {lab_pin.sym} 3020 30 0 0 {name=l91 lab=th1}
C {lab_pin.sym} 3020 0 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 0 0 0 {name=Mx_th1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 -30 0 0 {name=l93 lab=vref2}
C {lab_pin.sym} 3130 0 0 0 {name=l94 lab=gb_x_th1}
C {lab_pin.sym} 3170 30 0 0 {name=l95 lab=vref2}
C {lab_pin.sym} 3170 0 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=Mx_th1_db l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l97 lab=th1}
C {lab_pin.sym} 3280 0 0 0 {name=l98 lab=gb_x_th1}
C {lab_pin.sym} 3320 30 0 0 {name=l99 lab=th1}
C {lab_pin.sym} 3320 0 0 0 {name=l100 lab=vssa}
T {step 1 code 0 copy, 600 mV steps} 3040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=Mx_th2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l101 lab=vref1}
C {lab_pin.sym} 3480 0 0 0 {name=l102 lab=g_x_th2}
C {lab_pin.sym} 3520 30 0 0 {name=l103 lab=th2}
C {lab_pin.sym} 3520 0 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 0 0 0 {name=Mx_th2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 -30 0 0 {name=l105 lab=vref1}
C {lab_pin.sym} 3630 0 0 0 {name=l106 lab=gb_x_th2}
C {lab_pin.sym} 3670 30 0 0 {name=l107 lab=vref1}
C {lab_pin.sym} 3670 0 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 0 0 0 {name=Mx_th2_db l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l109 lab=th2}
C {lab_pin.sym} 3780 0 0 0 {name=l110 lab=gb_x_th2}
C {lab_pin.sym} 3820 30 0 0 {name=l111 lab=th2}
C {lab_pin.sym} 3820 0 0 0 {name=l112 lab=vssa}
T {step 1 code 3 copy} 3540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mmid_short l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l113 lab=top1}
C {lab_pin.sym} -20 300 0 0 {name=l114 lab=g_mid_short}
C {lab_pin.sym} 20 330 0 0 {name=l115 lab=bot1}
C {lab_pin.sym} 20 300 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 300 0 0 {name=Mmid_short_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l117 lab=top1}
C {lab_pin.sym} 130 300 0 0 {name=l118 lab=gb_mid_short}
C {lab_pin.sym} 170 330 0 0 {name=l119 lab=top1}
C {lab_pin.sym} 170 300 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=Mmid_short_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l121 lab=bot1}
C {lab_pin.sym} 280 300 0 0 {name=l122 lab=gb_mid_short}
C {lab_pin.sym} 320 330 0 0 {name=l123 lab=bot1}
C {lab_pin.sym} 320 300 0 0 {name=l124 lab=vssa}
T {shares 0.5 pF each way} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=Mc3_share_a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l125 lab=c3a}
C {lab_pin.sym} 480 300 0 0 {name=l126 lab=g_c3_share}
C {lab_pin.sym} 520 330 0 0 {name=l127 lab=th1}
C {lab_pin.sym} 520 300 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 300 0 0 {name=Mc3_share_a_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 270 0 0 {name=l129 lab=c3a}
C {lab_pin.sym} 630 300 0 0 {name=l130 lab=gb_c3_share}
C {lab_pin.sym} 670 330 0 0 {name=l131 lab=c3a}
C {lab_pin.sym} 670 300 0 0 {name=l132 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=Mc3_share_a_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l133 lab=th1}
C {lab_pin.sym} 780 300 0 0 {name=l134 lab=gb_c3_share}
C {lab_pin.sym} 820 330 0 0 {name=l135 lab=th1}
C {lab_pin.sym} 820 300 0 0 {name=l136 lab=vssa}
T {cth3 bridge} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=Mc3_share_b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l137 lab=c3b}
C {lab_pin.sym} 980 300 0 0 {name=l138 lab=g_c3_share}
C {lab_pin.sym} 1020 330 0 0 {name=l139 lab=th2}
C {lab_pin.sym} 1020 300 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 300 0 0 {name=Mc3_share_b_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 270 0 0 {name=l141 lab=c3b}
C {lab_pin.sym} 1130 300 0 0 {name=l142 lab=gb_c3_share}
C {lab_pin.sym} 1170 330 0 0 {name=l143 lab=c3b}
C {lab_pin.sym} 1170 300 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=Mc3_share_b_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l145 lab=th2}
C {lab_pin.sym} 1280 300 0 0 {name=l146 lab=gb_c3_share}
C {lab_pin.sym} 1320 330 0 0 {name=l147 lab=th2}
C {lab_pin.sym} 1320 300 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=Mc3_short l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l149 lab=c3a}
C {lab_pin.sym} 1480 300 0 0 {name=l150 lab=g_c3_short}
C {lab_pin.sym} 1520 330 0 0 {name=l151 lab=c3b}
C {lab_pin.sym} 1520 300 0 0 {name=l152 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 300 0 0 {name=Mc3_short_da l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 270 0 0 {name=l153 lab=c3a}
C {lab_pin.sym} 1630 300 0 0 {name=l154 lab=gb_c3_short}
C {lab_pin.sym} 1670 330 0 0 {name=l155 lab=c3a}
C {lab_pin.sym} 1670 300 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=Mc3_short_db l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l157 lab=c3b}
C {lab_pin.sym} 1780 300 0 0 {name=l158 lab=gb_c3_short}
C {lab_pin.sym} 1820 330 0 0 {name=l159 lab=c3b}
C {lab_pin.sym} 1820 300 0 0 {name=l160 lab=vssa}
T {only parasitics move} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=Mpa_ref l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l161 lab=vref1}
C {lab_pin.sym} 1980 300 0 0 {name=l162 lab=g_pa_ref}
C {lab_pin.sym} 2020 330 0 0 {name=l163 lab=c3a}
C {lab_pin.sym} 2020 300 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 300 0 0 {name=Mpa_ref_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 270 0 0 {name=l165 lab=vref1}
C {lab_pin.sym} 2130 300 0 0 {name=l166 lab=gb_pa_ref}
C {lab_pin.sym} 2170 330 0 0 {name=l167 lab=vref1}
C {lab_pin.sym} 2170 300 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 300 0 0 {name=Mpa_ref_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l169 lab=c3a}
C {lab_pin.sym} 2280 300 0 0 {name=l170 lab=gb_pa_ref}
C {lab_pin.sym} 2320 330 0 0 {name=l171 lab=c3a}
C {lab_pin.sym} 2320 300 0 0 {name=l172 lab=vssa}
T {cth3 preset} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=Mpa_top1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l173 lab=top1}
C {lab_pin.sym} 2480 300 0 0 {name=l174 lab=g_pa_top1}
C {lab_pin.sym} 2520 330 0 0 {name=l175 lab=c3a}
C {lab_pin.sym} 2520 300 0 0 {name=l176 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 300 0 0 {name=Mpa_top1_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 270 0 0 {name=l177 lab=top1}
C {lab_pin.sym} 2630 300 0 0 {name=l178 lab=gb_pa_top1}
C {lab_pin.sym} 2670 330 0 0 {name=l179 lab=top1}
C {lab_pin.sym} 2670 300 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=Mpa_top1_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l181 lab=c3a}
C {lab_pin.sym} 2780 300 0 0 {name=l182 lab=gb_pa_top1}
C {lab_pin.sym} 2820 330 0 0 {name=l183 lab=c3a}
C {lab_pin.sym} 2820 300 0 0 {name=l184 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=Mpa_top2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l185 lab=top2}
C {lab_pin.sym} 2980 300 0 0 {name=l186 lab=g_pa_top2}
C {lab_pin.sym} 3020 330 0 0 {name=l187 lab=c3a}
C {lab_pin.sym} 3020 300 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 300 0 0 {name=Mpa_top2_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 270 0 0 {name=l189 lab=top2}
C {lab_pin.sym} 3130 300 0 0 {name=l190 lab=gb_pa_top2}
C {lab_pin.sym} 3170 330 0 0 {name=l191 lab=top2}
C {lab_pin.sym} 3170 300 0 0 {name=l192 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=Mpa_top2_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 0 {name=l193 lab=c3a}
C {lab_pin.sym} 3280 300 0 0 {name=l194 lab=gb_pa_top2}
C {lab_pin.sym} 3320 330 0 0 {name=l195 lab=c3a}
C {lab_pin.sym} 3320 300 0 0 {name=l196 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 300 0 0 {name=Mpb_ref l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l197 lab=vref2}
C {lab_pin.sym} 3480 300 0 0 {name=l198 lab=g_pb_ref}
C {lab_pin.sym} 3520 330 0 0 {name=l199 lab=c3b}
C {lab_pin.sym} 3520 300 0 0 {name=l200 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 300 0 0 {name=Mpb_ref_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 270 0 0 {name=l201 lab=vref2}
C {lab_pin.sym} 3630 300 0 0 {name=l202 lab=gb_pb_ref}
C {lab_pin.sym} 3670 330 0 0 {name=l203 lab=vref2}
C {lab_pin.sym} 3670 300 0 0 {name=l204 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 300 0 0 {name=Mpb_ref_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 0 {name=l205 lab=c3b}
C {lab_pin.sym} 3780 300 0 0 {name=l206 lab=gb_pb_ref}
C {lab_pin.sym} 3820 330 0 0 {name=l207 lab=c3b}
C {lab_pin.sym} 3820 300 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mpb_bot2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l209 lab=bot2}
C {lab_pin.sym} -20 600 0 0 {name=l210 lab=g_pb_bot2}
C {lab_pin.sym} 20 630 0 0 {name=l211 lab=c3b}
C {lab_pin.sym} 20 600 0 0 {name=l212 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 600 0 0 {name=Mpb_bot2_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 0 {name=l213 lab=bot2}
C {lab_pin.sym} 130 600 0 0 {name=l214 lab=gb_pb_bot2}
C {lab_pin.sym} 170 630 0 0 {name=l215 lab=bot2}
C {lab_pin.sym} 170 600 0 0 {name=l216 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=Mpb_bot2_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l217 lab=c3b}
C {lab_pin.sym} 280 600 0 0 {name=l218 lab=gb_pb_bot2}
C {lab_pin.sym} 320 630 0 0 {name=l219 lab=c3b}
C {lab_pin.sym} 320 600 0 0 {name=l220 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=Mpb_bot1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l221 lab=bot1}
C {lab_pin.sym} 480 600 0 0 {name=l222 lab=g_pb_bot1}
C {lab_pin.sym} 520 630 0 0 {name=l223 lab=c3b}
C {lab_pin.sym} 520 600 0 0 {name=l224 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 600 0 0 {name=Mpb_bot1_da l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 570 0 0 {name=l225 lab=bot1}
C {lab_pin.sym} 630 600 0 0 {name=l226 lab=gb_pb_bot1}
C {lab_pin.sym} 670 630 0 0 {name=l227 lab=bot1}
C {lab_pin.sym} 670 600 0 0 {name=l228 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=Mpb_bot1_db l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l229 lab=c3b}
C {lab_pin.sym} 780 600 0 0 {name=l230 lab=gb_pb_bot1}
C {lab_pin.sym} 820 630 0 0 {name=l231 lab=c3b}
C {lab_pin.sym} 820 600 0 0 {name=l232 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=Mt1_top1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l233 lab=bo_t1}
C {lab_pin.sym} 980 600 0 0 {name=l234 lab=g_t1_top1}
C {lab_pin.sym} 1020 630 0 0 {name=l235 lab=top1}
C {lab_pin.sym} 1020 600 0 0 {name=l236 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 600 0 0 {name=Mt1_top1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 570 0 0 {name=l237 lab=bo_t1}
C {lab_pin.sym} 1130 600 0 0 {name=l238 lab=gb_t1_top1}
C {lab_pin.sym} 1170 630 0 0 {name=l239 lab=bo_t1}
C {lab_pin.sym} 1170 600 0 0 {name=l240 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=Mt1_top1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l241 lab=top1}
C {lab_pin.sym} 1280 600 0 0 {name=l242 lab=gb_t1_top1}
C {lab_pin.sym} 1320 630 0 0 {name=l243 lab=top1}
C {lab_pin.sym} 1320 600 0 0 {name=l244 lab=vssa}
T {under 300 ohm at ss_cold} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=Mt1_bot1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l245 lab=bo_t1}
C {lab_pin.sym} 1480 600 0 0 {name=l246 lab=g_t1_bot1}
C {lab_pin.sym} 1520 630 0 0 {name=l247 lab=bot1}
C {lab_pin.sym} 1520 600 0 0 {name=l248 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 600 0 0 {name=Mt1_bot1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 570 0 0 {name=l249 lab=bo_t1}
C {lab_pin.sym} 1630 600 0 0 {name=l250 lab=gb_t1_bot1}
C {lab_pin.sym} 1670 630 0 0 {name=l251 lab=bo_t1}
C {lab_pin.sym} 1670 600 0 0 {name=l252 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=Mt1_bot1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l253 lab=bot1}
C {lab_pin.sym} 1780 600 0 0 {name=l254 lab=gb_t1_bot1}
C {lab_pin.sym} 1820 630 0 0 {name=l255 lab=bot1}
C {lab_pin.sym} 1820 600 0 0 {name=l256 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=Mt1_top2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l257 lab=bo_t1}
C {lab_pin.sym} 1980 600 0 0 {name=l258 lab=g_t1_top2}
C {lab_pin.sym} 2020 630 0 0 {name=l259 lab=top2}
C {lab_pin.sym} 2020 600 0 0 {name=l260 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 600 0 0 {name=Mt1_top2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 570 0 0 {name=l261 lab=bo_t1}
C {lab_pin.sym} 2130 600 0 0 {name=l262 lab=gb_t1_top2}
C {lab_pin.sym} 2170 630 0 0 {name=l263 lab=bo_t1}
C {lab_pin.sym} 2170 600 0 0 {name=l264 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 600 0 0 {name=Mt1_top2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l265 lab=top2}
C {lab_pin.sym} 2280 600 0 0 {name=l266 lab=gb_t1_top2}
C {lab_pin.sym} 2320 630 0 0 {name=l267 lab=top2}
C {lab_pin.sym} 2320 600 0 0 {name=l268 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=Mt1_bot2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l269 lab=bo_t1}
C {lab_pin.sym} 2480 600 0 0 {name=l270 lab=g_t1_bot2}
C {lab_pin.sym} 2520 630 0 0 {name=l271 lab=bot2}
C {lab_pin.sym} 2520 600 0 0 {name=l272 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 600 0 0 {name=Mt1_bot2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 570 0 0 {name=l273 lab=bo_t1}
C {lab_pin.sym} 2630 600 0 0 {name=l274 lab=gb_t1_bot2}
C {lab_pin.sym} 2670 630 0 0 {name=l275 lab=bo_t1}
C {lab_pin.sym} 2670 600 0 0 {name=l276 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=Mt1_bot2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l277 lab=bot2}
C {lab_pin.sym} 2780 600 0 0 {name=l278 lab=gb_t1_bot2}
C {lab_pin.sym} 2820 630 0 0 {name=l279 lab=bot2}
C {lab_pin.sym} 2820 600 0 0 {name=l280 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=Mt2_top1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l281 lab=bo_t2}
C {lab_pin.sym} 2980 600 0 0 {name=l282 lab=g_t2_top1}
C {lab_pin.sym} 3020 630 0 0 {name=l283 lab=top1}
C {lab_pin.sym} 3020 600 0 0 {name=l284 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 600 0 0 {name=Mt2_top1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 570 0 0 {name=l285 lab=bo_t2}
C {lab_pin.sym} 3130 600 0 0 {name=l286 lab=gb_t2_top1}
C {lab_pin.sym} 3170 630 0 0 {name=l287 lab=bo_t2}
C {lab_pin.sym} 3170 600 0 0 {name=l288 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 600 0 0 {name=Mt2_top1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 0 {name=l289 lab=top1}
C {lab_pin.sym} 3280 600 0 0 {name=l290 lab=gb_t2_top1}
C {lab_pin.sym} 3320 630 0 0 {name=l291 lab=top1}
C {lab_pin.sym} 3320 600 0 0 {name=l292 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 600 0 0 {name=Mt2_bot1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l293 lab=bo_t2}
C {lab_pin.sym} 3480 600 0 0 {name=l294 lab=g_t2_bot1}
C {lab_pin.sym} 3520 630 0 0 {name=l295 lab=bot1}
C {lab_pin.sym} 3520 600 0 0 {name=l296 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 600 0 0 {name=Mt2_bot1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 570 0 0 {name=l297 lab=bo_t2}
C {lab_pin.sym} 3630 600 0 0 {name=l298 lab=gb_t2_bot1}
C {lab_pin.sym} 3670 630 0 0 {name=l299 lab=bo_t2}
C {lab_pin.sym} 3670 600 0 0 {name=l300 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 600 0 0 {name=Mt2_bot1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 0 {name=l301 lab=bot1}
C {lab_pin.sym} 3780 600 0 0 {name=l302 lab=gb_t2_bot1}
C {lab_pin.sym} 3820 630 0 0 {name=l303 lab=bot1}
C {lab_pin.sym} 3820 600 0 0 {name=l304 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mt2_top2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l305 lab=bo_t2}
C {lab_pin.sym} -20 900 0 0 {name=l306 lab=g_t2_top2}
C {lab_pin.sym} 20 930 0 0 {name=l307 lab=top2}
C {lab_pin.sym} 20 900 0 0 {name=l308 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 900 0 0 {name=Mt2_top2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 870 0 0 {name=l309 lab=bo_t2}
C {lab_pin.sym} 130 900 0 0 {name=l310 lab=gb_t2_top2}
C {lab_pin.sym} 170 930 0 0 {name=l311 lab=bo_t2}
C {lab_pin.sym} 170 900 0 0 {name=l312 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=Mt2_top2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l313 lab=top2}
C {lab_pin.sym} 280 900 0 0 {name=l314 lab=gb_t2_top2}
C {lab_pin.sym} 320 930 0 0 {name=l315 lab=top2}
C {lab_pin.sym} 320 900 0 0 {name=l316 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=Mt2_bot2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l317 lab=bo_t2}
C {lab_pin.sym} 480 900 0 0 {name=l318 lab=g_t2_bot2}
C {lab_pin.sym} 520 930 0 0 {name=l319 lab=bot2}
C {lab_pin.sym} 520 900 0 0 {name=l320 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 900 0 0 {name=Mt2_bot2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 870 0 0 {name=l321 lab=bo_t2}
C {lab_pin.sym} 630 900 0 0 {name=l322 lab=gb_t2_bot2}
C {lab_pin.sym} 670 930 0 0 {name=l323 lab=bo_t2}
C {lab_pin.sym} 670 900 0 0 {name=l324 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=Mt2_bot2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l325 lab=bot2}
C {lab_pin.sym} 780 900 0 0 {name=l326 lab=gb_t2_bot2}
C {lab_pin.sym} 820 930 0 0 {name=l327 lab=bot2}
C {lab_pin.sym} 820 900 0 0 {name=l328 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=Mm_top2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l329 lab=bo_m}
C {lab_pin.sym} 980 900 0 0 {name=l330 lab=g_m_top2}
C {lab_pin.sym} 1020 930 0 0 {name=l331 lab=top2}
C {lab_pin.sym} 1020 900 0 0 {name=l332 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 900 0 0 {name=Mm_top2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 870 0 0 {name=l333 lab=bo_m}
C {lab_pin.sym} 1130 900 0 0 {name=l334 lab=gb_m_top2}
C {lab_pin.sym} 1170 930 0 0 {name=l335 lab=bo_m}
C {lab_pin.sym} 1170 900 0 0 {name=l336 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=Mm_top2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l337 lab=top2}
C {lab_pin.sym} 1280 900 0 0 {name=l338 lab=gb_m_top2}
C {lab_pin.sym} 1320 930 0 0 {name=l339 lab=top2}
C {lab_pin.sym} 1320 900 0 0 {name=l340 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=Mm_bot2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l341 lab=bo_m}
C {lab_pin.sym} 1480 900 0 0 {name=l342 lab=g_m_bot2}
C {lab_pin.sym} 1520 930 0 0 {name=l343 lab=bot2}
C {lab_pin.sym} 1520 900 0 0 {name=l344 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 900 0 0 {name=Mm_bot2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 870 0 0 {name=l345 lab=bo_m}
C {lab_pin.sym} 1630 900 0 0 {name=l346 lab=gb_m_bot2}
C {lab_pin.sym} 1670 930 0 0 {name=l347 lab=bo_m}
C {lab_pin.sym} 1670 900 0 0 {name=l348 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=Mm_bot2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l349 lab=bot2}
C {lab_pin.sym} 1780 900 0 0 {name=l350 lab=gb_m_bot2}
C {lab_pin.sym} 1820 930 0 0 {name=l351 lab=bot2}
C {lab_pin.sym} 1820 900 0 0 {name=l352 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=Mm_th1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l353 lab=bo_m}
C {lab_pin.sym} 1980 900 0 0 {name=l354 lab=g_m_th1}
C {lab_pin.sym} 2020 930 0 0 {name=l355 lab=th1}
C {lab_pin.sym} 2020 900 0 0 {name=l356 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 900 0 0 {name=Mm_th1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 870 0 0 {name=l357 lab=bo_m}
C {lab_pin.sym} 2130 900 0 0 {name=l358 lab=gb_m_th1}
C {lab_pin.sym} 2170 930 0 0 {name=l359 lab=bo_m}
C {lab_pin.sym} 2170 900 0 0 {name=l360 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 900 0 0 {name=Mm_th1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l361 lab=th1}
C {lab_pin.sym} 2280 900 0 0 {name=l362 lab=gb_m_th1}
C {lab_pin.sym} 2320 930 0 0 {name=l363 lab=th1}
C {lab_pin.sym} 2320 900 0 0 {name=l364 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=Mm_th2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l365 lab=bo_m}
C {lab_pin.sym} 2480 900 0 0 {name=l366 lab=g_m_th2}
C {lab_pin.sym} 2520 930 0 0 {name=l367 lab=th2}
C {lab_pin.sym} 2520 900 0 0 {name=l368 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 900 0 0 {name=Mm_th2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 870 0 0 {name=l369 lab=bo_m}
C {lab_pin.sym} 2630 900 0 0 {name=l370 lab=gb_m_th2}
C {lab_pin.sym} 2670 930 0 0 {name=l371 lab=bo_m}
C {lab_pin.sym} 2670 900 0 0 {name=l372 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=Mm_th2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l373 lab=th2}
C {lab_pin.sym} 2780 900 0 0 {name=l374 lab=gb_m_th2}
C {lab_pin.sym} 2820 930 0 0 {name=l375 lab=th2}
C {lab_pin.sym} 2820 900 0 0 {name=l376 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 900 0 0 {name=Me_top1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l377 lab=bo_e}
C {lab_pin.sym} 2980 900 0 0 {name=l378 lab=g_e_top1}
C {lab_pin.sym} 3020 930 0 0 {name=l379 lab=top1}
C {lab_pin.sym} 3020 900 0 0 {name=l380 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 900 0 0 {name=Me_top1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 870 0 0 {name=l381 lab=bo_e}
C {lab_pin.sym} 3130 900 0 0 {name=l382 lab=gb_e_top1}
C {lab_pin.sym} 3170 930 0 0 {name=l383 lab=bo_e}
C {lab_pin.sym} 3170 900 0 0 {name=l384 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 900 0 0 {name=Me_top1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 870 0 0 {name=l385 lab=top1}
C {lab_pin.sym} 3280 900 0 0 {name=l386 lab=gb_e_top1}
C {lab_pin.sym} 3320 930 0 0 {name=l387 lab=top1}
C {lab_pin.sym} 3320 900 0 0 {name=l388 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 900 0 0 {name=Me_bot1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l389 lab=bo_e}
C {lab_pin.sym} 3480 900 0 0 {name=l390 lab=g_e_bot1}
C {lab_pin.sym} 3520 930 0 0 {name=l391 lab=bot1}
C {lab_pin.sym} 3520 900 0 0 {name=l392 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 900 0 0 {name=Me_bot1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 870 0 0 {name=l393 lab=bo_e}
C {lab_pin.sym} 3630 900 0 0 {name=l394 lab=gb_e_bot1}
C {lab_pin.sym} 3670 930 0 0 {name=l395 lab=bo_e}
C {lab_pin.sym} 3670 900 0 0 {name=l396 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 900 0 0 {name=Me_bot1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 870 0 0 {name=l397 lab=bot1}
C {lab_pin.sym} 3780 900 0 0 {name=l398 lab=gb_e_bot1}
C {lab_pin.sym} 3820 930 0 0 {name=l399 lab=bot1}
C {lab_pin.sym} 3820 900 0 0 {name=l400 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Me_th1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l401 lab=bo_e}
C {lab_pin.sym} -20 1200 0 0 {name=l402 lab=g_e_th1}
C {lab_pin.sym} 20 1230 0 0 {name=l403 lab=th1}
C {lab_pin.sym} 20 1200 0 0 {name=l404 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1200 0 0 {name=Me_th1_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1170 0 0 {name=l405 lab=bo_e}
C {lab_pin.sym} 130 1200 0 0 {name=l406 lab=gb_e_th1}
C {lab_pin.sym} 170 1230 0 0 {name=l407 lab=bo_e}
C {lab_pin.sym} 170 1200 0 0 {name=l408 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=Me_th1_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l409 lab=th1}
C {lab_pin.sym} 280 1200 0 0 {name=l410 lab=gb_e_th1}
C {lab_pin.sym} 320 1230 0 0 {name=l411 lab=th1}
C {lab_pin.sym} 320 1200 0 0 {name=l412 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1200 0 0 {name=Me_th2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l413 lab=bo_e}
C {lab_pin.sym} 480 1200 0 0 {name=l414 lab=g_e_th2}
C {lab_pin.sym} 520 1230 0 0 {name=l415 lab=th2}
C {lab_pin.sym} 520 1200 0 0 {name=l416 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 1200 0 0 {name=Me_th2_da l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 1170 0 0 {name=l417 lab=bo_e}
C {lab_pin.sym} 630 1200 0 0 {name=l418 lab=gb_e_th2}
C {lab_pin.sym} 670 1230 0 0 {name=l419 lab=bo_e}
C {lab_pin.sym} 670 1200 0 0 {name=l420 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=Me_th2_db l=0.45u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l421 lab=th2}
C {lab_pin.sym} 780 1200 0 0 {name=l422 lab=gb_e_th2}
C {lab_pin.sym} 820 1230 0 0 {name=l423 lab=th2}
C {lab_pin.sym} 820 1200 0 0 {name=l424 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=Mes_top2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l425 lab=top2}
C {lab_pin.sym} 980 1200 0 0 {name=l426 lab=g_es_top2}
C {lab_pin.sym} 1020 1230 0 0 {name=l427 lab=end_in}
C {lab_pin.sym} 1020 1200 0 0 {name=l428 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 1200 0 0 {name=Mes_top2_da l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1170 0 0 {name=l429 lab=top2}
C {lab_pin.sym} 1130 1200 0 0 {name=l430 lab=gb_es_top2}
C {lab_pin.sym} 1170 1230 0 0 {name=l431 lab=top2}
C {lab_pin.sym} 1170 1200 0 0 {name=l432 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=Mes_top2_db l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l433 lab=end_in}
C {lab_pin.sym} 1280 1200 0 0 {name=l434 lab=gb_es_top2}
C {lab_pin.sym} 1320 1230 0 0 {name=l435 lab=end_in}
C {lab_pin.sym} 1320 1200 0 0 {name=l436 lab=vssa}
T {small, joins a holder (R2)} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=Mes_bot2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l437 lab=bot2}
C {lab_pin.sym} 1480 1200 0 0 {name=l438 lab=g_es_bot2}
C {lab_pin.sym} 1520 1230 0 0 {name=l439 lab=end_in}
C {lab_pin.sym} 1520 1200 0 0 {name=l440 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 1200 0 0 {name=Mes_bot2_da l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1170 0 0 {name=l441 lab=bot2}
C {lab_pin.sym} 1630 1200 0 0 {name=l442 lab=gb_es_bot2}
C {lab_pin.sym} 1670 1230 0 0 {name=l443 lab=bot2}
C {lab_pin.sym} 1670 1200 0 0 {name=l444 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=Mes_bot2_db l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l445 lab=end_in}
C {lab_pin.sym} 1780 1200 0 0 {name=l446 lab=gb_es_bot2}
C {lab_pin.sym} 1820 1230 0 0 {name=l447 lab=end_in}
C {lab_pin.sym} 1820 1200 0 0 {name=l448 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=Mes_rest l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l449 lab=bo_m}
C {lab_pin.sym} 1980 1200 0 0 {name=l450 lab=g_es_rest}
C {lab_pin.sym} 2020 1230 0 0 {name=l451 lab=end_in}
C {lab_pin.sym} 2020 1200 0 0 {name=l452 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1200 0 0 {name=Mes_rest_da l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1170 0 0 {name=l453 lab=bo_m}
C {lab_pin.sym} 2130 1200 0 0 {name=l454 lab=gb_es_rest}
C {lab_pin.sym} 2170 1230 0 0 {name=l455 lab=bo_m}
C {lab_pin.sym} 2170 1200 0 0 {name=l456 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1200 0 0 {name=Mes_rest_db l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l457 lab=end_in}
C {lab_pin.sym} 2280 1200 0 0 {name=l458 lab=gb_es_rest}
C {lab_pin.sym} 2320 1230 0 0 {name=l459 lab=end_in}
C {lab_pin.sym} 2320 1200 0 0 {name=l460 lab=vssa}
T {rest on buf_mid's output} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1200 0 0 {name=Mtrim_th1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l461 lab=vin_hold}
C {lab_pin.sym} 2480 1200 0 0 {name=l462 lab=g_trim_sw}
C {lab_pin.sym} 2520 1230 0 0 {name=l463 lab=th1}
C {lab_pin.sym} 2520 1200 0 0 {name=l464 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1200 0 0 {name=Mtrim_th1_da l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 1170 0 0 {name=l465 lab=vin_hold}
C {lab_pin.sym} 2630 1200 0 0 {name=l466 lab=gb_trim_sw}
C {lab_pin.sym} 2670 1230 0 0 {name=l467 lab=vin_hold}
C {lab_pin.sym} 2670 1200 0 0 {name=l468 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=Mtrim_th1_db l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l469 lab=th1}
C {lab_pin.sym} 2780 1200 0 0 {name=l470 lab=gb_trim_sw}
C {lab_pin.sym} 2820 1230 0 0 {name=l471 lab=th1}
C {lab_pin.sym} 2820 1200 0 0 {name=l472 lab=vssa}
T {trim mode only} 2540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=Mtrim_mid l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l473 lab=vin_hold}
C {lab_pin.sym} 2980 1200 0 0 {name=l474 lab=g_trim_sw}
C {lab_pin.sym} 3020 1230 0 0 {name=l475 lab=top1}
C {lab_pin.sym} 3020 1200 0 0 {name=l476 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 1200 0 0 {name=Mtrim_mid_da l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 1170 0 0 {name=l477 lab=vin_hold}
C {lab_pin.sym} 3130 1200 0 0 {name=l478 lab=gb_trim_sw}
C {lab_pin.sym} 3170 1230 0 0 {name=l479 lab=vin_hold}
C {lab_pin.sym} 3170 1200 0 0 {name=l480 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1200 0 0 {name=Mtrim_mid_db l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 0 {name=l481 lab=top1}
C {lab_pin.sym} 3280 1200 0 0 {name=l482 lab=gb_trim_sw}
C {lab_pin.sym} 3320 1230 0 0 {name=l483 lab=top1}
C {lab_pin.sym} 3320 1200 0 0 {name=l484 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1200 0 0 {name=Mtrim_th2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 0 {name=l485 lab=vin_hold}
C {lab_pin.sym} 3480 1200 0 0 {name=l486 lab=g_trim_sw}
C {lab_pin.sym} 3520 1230 0 0 {name=l487 lab=th2}
C {lab_pin.sym} 3520 1200 0 0 {name=l488 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 1200 0 0 {name=Mtrim_th2_da l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 1170 0 0 {name=l489 lab=vin_hold}
C {lab_pin.sym} 3630 1200 0 0 {name=l490 lab=gb_trim_sw}
C {lab_pin.sym} 3670 1230 0 0 {name=l491 lab=vin_hold}
C {lab_pin.sym} 3670 1200 0 0 {name=l492 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1200 0 0 {name=Mtrim_th2_db l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 0 {name=l493 lab=th2}
C {lab_pin.sym} 3780 1200 0 0 {name=l494 lab=gb_trim_sw}
C {lab_pin.sym} 3820 1230 0 0 {name=l495 lab=th2}
C {lab_pin.sym} 3820 1200 0 0 {name=l496 lab=vssa}
