v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/gen_comparator.py} -400 -680 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=trim5}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=trim4}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=trim1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=trim0}
C {opin.sym} -400 -420 0 0 {name=p10 lab=dec}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=ibias}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=vddd}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=vssa}
T {bias from the 5 uA ibias sink} -100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {diode on ibias, same length as every pmos mirror} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=MBN l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=vclamp}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdda}
T {1.25 uA through the clamp and tail references} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MC2 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=vclamp}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=vclamp}
C {lab_pin.sym} 700 30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vssa}
T {clamp reference 0.25 V above vcn, so the x floor leaves the cascodes saturated} 720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=MNB l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1040 30 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 1040 0 0 0 {name=l16 lab=vssa}
T {tail reference, an eighth of MT} 1060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 0 0 0 {name=MBC l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1380 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=vdda}
T {1.25 uA into the cascode reference} 1400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MC1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 1720 30 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 1720 0 0 0 {name=l24 lab=vssa}
T {upper cascode diode, d1 near 1.2 V} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=MC0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 2020 0 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 2060 30 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 2060 0 0 0 {name=l28 lab=vssa}
T {lower cascode diode} 2080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=MTD l=24u w=16u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l29 lab=vtn}
C {lab_pin.sym} 2360 0 0 0 {name=l30 lab=vtn}
C {lab_pin.sym} 2400 30 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 2400 0 0 0 {name=l32 lab=vssa}
T {trim diode of 32 units, 25 nA a unit} 2420 40 0 0 0.15 0.15 {}
T {trim reference from a quarter replica of the pair, so the trim step follows gm} -100 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MRB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=gb}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdda}
T {1.25 uA down the replica gate ladder} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 300 0 0 {name=RRD w=1u l=62u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=gb}
C {lab_pin.sym} 340 330 0 0 {name=l38 lab=ga}
T {16 kohm, 20 mV between the replica gates, rppd for its low temperature coefficient} 380 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 300 0 0 {name=MG1 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l39 lab=ga}
C {lab_pin.sym} 660 300 0 0 {name=l40 lab=ga}
C {lab_pin.sym} 700 330 0 0 {name=l41 lab=vssa}
C {lab_pin.sym} 700 300 0 0 {name=l42 lab=vssa}
T {sets the replica gates near 1.3 V, the pair's own at 0.6 V inputs} 720 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 300 0 0 {name=MRT l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 270 0 0 {name=l43 lab=rt}
C {lab_pin.sym} 1000 300 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1040 330 0 0 {name=l45 lab=vssa}
C {lab_pin.sym} 1040 300 0 0 {name=l46 lab=vssa}
T {a quarter of MT, so the replica runs at the pair's current density} 1060 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 300 0 0 {name=MRP1 l=1.25u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 270 0 0 {name=l47 lab=r1}
C {lab_pin.sym} 1340 300 0 0 {name=l48 lab=ga}
C {lab_pin.sym} 1380 330 0 0 {name=l49 lab=rt}
C {lab_pin.sym} 1380 300 0 0 {name=l50 lab=vssa}
T {a quarter of M1} 1400 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=MRP2 l=1.25u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l51 lab=r2}
C {lab_pin.sym} 1680 300 0 0 {name=l52 lab=gb}
C {lab_pin.sym} 1720 330 0 0 {name=l53 lab=rt}
C {lab_pin.sym} 1720 300 0 0 {name=l54 lab=vssa}
T {a quarter of M2, takes gm times 20 mV more than MRP1} 1740 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 300 0 0 {name=MQ1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 330 0 0 {name=l55 lab=r1}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=r1}
C {lab_pin.sym} 2060 270 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 2060 300 0 0 {name=l58 lab=vdda}
T {replica load diode} 2080 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 300 0 0 {name=MQ2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 330 0 0 {name=l59 lab=r2}
C {lab_pin.sym} 2360 300 0 0 {name=l60 lab=r1}
C {lab_pin.sym} 2400 270 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 2400 300 0 0 {name=l62 lab=vdda}
T {copies MRP1's current into r2} 2420 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 300 0 0 {name=MQ3 l=8u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 330 0 0 {name=l63 lab=r2}
C {lab_pin.sym} 2700 300 0 0 {name=l64 lab=r2}
C {lab_pin.sym} 2740 270 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 2740 300 0 0 {name=l66 lab=vdda}
T {carries the difference, at MQ1's current density} 2760 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 300 0 0 {name=MTP l=8u w=3.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 330 0 0 {name=l67 lab=vtn}
C {lab_pin.sym} 3040 300 0 0 {name=l68 lab=r2}
C {lab_pin.sym} 3080 270 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 3080 300 0 0 {name=l70 lab=vdda}
T {about 0.75 uA at 27 C into the trim diode, 0.2 mV a unit} 3100 340 0 0 0.15 0.15 {}
T {start-up of the trim diode, whose 3.5 pF of long gates MTP alone charges in about 5 us} -100 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MKL l=24u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=kb}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=vdda}
T {about 50 nA load on kb} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 600 0 0 {name=MKS l=24u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l75 lab=kb}
C {lab_pin.sym} 320 600 0 0 {name=l76 lab=vtn}
C {lab_pin.sym} 360 630 0 0 {name=l77 lab=vssa}
C {lab_pin.sym} 360 600 0 0 {name=l78 lab=vssa}
T {8 trim units, 190 nA at the final vtn, so kb falls 45 mV below it} 380 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 600 0 0 {name=MKB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 660 600 0 0 {name=l80 lab=kb}
C {lab_pin.sym} 700 630 0 0 {name=l81 lab=vtn}
C {lab_pin.sym} 700 600 0 0 {name=l82 lab=vssa}
T {charges vtn while kb is high, off by 0.7 V once settled} 720 640 0 0 0.15 0.15 {}
T {source followers, charge on inp and inn fixed by their own current} -100 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MI1 l=8u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=f1}
C {lab_pin.sym} -20 900 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l86 lab=vdda}
T {8.75 uA, long so the follower currents match within 0.2%} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 900 0 0 {name=MI2 l=8u w=28u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 930 0 0 {name=l87 lab=f2}
C {lab_pin.sym} 320 900 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 360 870 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 360 900 0 0 {name=l90 lab=vdda}
T {8.75 uA, long so the follower currents match within 0.2%} 380 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 900 0 0 {name=MF1 l=1.25u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 930 0 0 {name=l91 lab=vssa}
C {lab_pin.sym} 660 900 0 0 {name=l92 lab=inp}
C {lab_pin.sym} 700 870 0 0 {name=l93 lab=f1}
C {lab_pin.sym} 700 900 0 0 {name=l94 lab=f1}
T {WL 60 um2 for 0.6 mV sigma, wide for a few ns of settling, n-well on its source so its gate charge never moves} 720 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 900 0 0 {name=MF2 l=1.25u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 930 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 1000 900 0 0 {name=l96 lab=inn}
C {lab_pin.sym} 1040 870 0 0 {name=l97 lab=f2}
C {lab_pin.sym} 1040 900 0 0 {name=l98 lab=f2}
T {WL 60 um2 for 0.6 mV sigma, wide for a few ns of settling, n-well on its source so its gate charge never moves} 1060 940 0 0 0.15 0.15 {}
T {nmos pair on a static tail, cascoded from the latch} -100 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MT l=4u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 20 1230 0 0 {name=l101 lab=vssa}
C {lab_pin.sym} 20 1200 0 0 {name=l102 lab=vssa}
T {10 uA static tail, wide so it stays saturated at 0.2 V inputs} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1200 0 0 {name=M1 l=1.25u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 320 1200 0 0 {name=l104 lab=f1}
C {lab_pin.sym} 360 1230 0 0 {name=l105 lab=tail}
C {lab_pin.sym} 360 1200 0 0 {name=l106 lab=vssa}
T {WL 80 um2 for 0.78 mV sigma, short and wide for gm/I near 23 at 5 uA (noise)} 380 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1200 0 0 {name=M2 l=1.25u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l107 lab=d2}
C {lab_pin.sym} 660 1200 0 0 {name=l108 lab=f2}
C {lab_pin.sym} 700 1230 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 700 1200 0 0 {name=l110 lab=vssa}
T {WL 80 um2 for 0.78 mV sigma, short and wide for gm/I near 23 at 5 uA (noise)} 720 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1200 0 0 {name=MC3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l111 lab=x1}
C {lab_pin.sym} 1000 1200 0 0 {name=l112 lab=vcn}
C {lab_pin.sym} 1040 1230 0 0 {name=l113 lab=d1}
C {lab_pin.sym} 1040 1200 0 0 {name=l114 lab=vssa}
T {cascode holds d1 near 1.2 V in every phase} 1060 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1200 0 0 {name=MC4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 0 {name=l115 lab=x2}
C {lab_pin.sym} 1340 1200 0 0 {name=l116 lab=vcn}
C {lab_pin.sym} 1380 1230 0 0 {name=l117 lab=d2}
C {lab_pin.sym} 1380 1200 0 0 {name=l118 lab=vssa}
T {cascode holds d2 near 1.2 V in every phase} 1400 1240 0 0 0.15 0.15 {}
T {clocked pmos latch, integration caps, second cascodes and clamps} -100 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MN5 l=1.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l119 lab=o1}
C {lab_pin.sym} -20 1500 0 0 {name=l120 lab=vdda}
C {lab_pin.sym} 20 1530 0 0 {name=l121 lab=x1}
C {lab_pin.sym} 20 1500 0 0 {name=l122 lab=vssa}
T {second cascode, gate on vdda so o1 can fall to the clamp at 3.0 V and -40 C} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1500 0 0 {name=MN6 l=1.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1470 0 0 {name=l123 lab=o2}
C {lab_pin.sym} 320 1500 0 0 {name=l124 lab=vdda}
C {lab_pin.sym} 360 1530 0 0 {name=l125 lab=x2}
C {lab_pin.sym} 360 1500 0 0 {name=l126 lab=vssa}
T {second cascode, gate on vdda so o2 can fall to the clamp at 3.0 V and -40 C} 380 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1500 0 0 {name=MP7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1530 0 0 {name=l127 lab=o1}
C {lab_pin.sym} 660 1500 0 0 {name=l128 lab=o2}
C {lab_pin.sym} 700 1470 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 700 1500 0 0 {name=l130 lab=vdda}
T {latch pmos} 720 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1500 0 0 {name=MP8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 0 {name=l131 lab=o2}
C {lab_pin.sym} 1000 1500 0 0 {name=l132 lab=o1}
C {lab_pin.sym} 1040 1470 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 1040 1500 0 0 {name=l134 lab=vdda}
T {latch pmos} 1060 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1500 0 0 {name=MR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1530 0 0 {name=l135 lab=o1}
C {lab_pin.sym} 1340 1500 0 0 {name=l136 lab=clk}
C {lab_pin.sym} 1380 1470 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 1380 1500 0 0 {name=l138 lab=vdda}
T {reset} 1400 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1500 0 0 {name=MR2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 0 {name=l139 lab=o2}
C {lab_pin.sym} 1680 1500 0 0 {name=l140 lab=clk}
C {lab_pin.sym} 1720 1470 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 1720 1500 0 0 {name=l142 lab=vdda}
T {reset} 1740 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2040 1500 0 0 {name=CI1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1470 0 0 {name=l143 lab=o1}
C {lab_pin.sym} 2040 1530 0 0 {name=l144 lab=vssa}
T {14 fF stretches the integration before the latch takes over to about 4 ns, for input noise under 0.5 mV rms} 2080 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2380 1500 0 0 {name=CI2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2380 1470 0 0 {name=l145 lab=o2}
C {lab_pin.sym} 2380 1530 0 0 {name=l146 lab=vssa}
T {matches CI1} 2420 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1500 0 0 {name=MK1 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1470 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 2700 1500 0 0 {name=l148 lab=vclamp}
C {lab_pin.sym} 2740 1530 0 0 {name=l149 lab=x1}
C {lab_pin.sym} 2740 1500 0 0 {name=l150 lab=vssa}
T {floor for x1 so the cascode never starves} 2760 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 1500 0 0 {name=MK2 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1470 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 3040 1500 0 0 {name=l152 lab=vclamp}
C {lab_pin.sym} 3080 1530 0 0 {name=l153 lab=x2}
C {lab_pin.sym} 3080 1500 0 0 {name=l154 lab=vssa}
T {floor for x2 so the cascode never starves} 3100 1540 0 0 0.15 0.15 {}
T {sr latch and level down to vddd} -100 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MA1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l155 lab=set1}
C {lab_pin.sym} -20 1800 0 0 {name=l156 lab=o1}
C {lab_pin.sym} 20 1770 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 20 1800 0 0 {name=l158 lab=vdda}
T {senses o1, long so the common-mode dip of o barely moves set1} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1800 0 0 {name=MA2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1830 0 0 {name=l159 lab=set2}
C {lab_pin.sym} 320 1800 0 0 {name=l160 lab=o2}
C {lab_pin.sym} 360 1770 0 0 {name=l161 lab=vdda}
C {lab_pin.sym} 360 1800 0 0 {name=l162 lab=vdda}
T {senses o2, long so the common-mode dip of o barely moves set2} 380 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1800 0 0 {name=MA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1770 0 0 {name=l163 lab=set1}
C {lab_pin.sym} 660 1800 0 0 {name=l164 lab=clkb}
C {lab_pin.sym} 700 1830 0 0 {name=l165 lab=vssa}
C {lab_pin.sym} 700 1800 0 0 {name=l166 lab=vssa}
T {clears set1 in reset so no decision is remembered} 720 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1800 0 0 {name=MA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l167 lab=set2}
C {lab_pin.sym} 1000 1800 0 0 {name=l168 lab=clkb}
C {lab_pin.sym} 1040 1830 0 0 {name=l169 lab=vssa}
C {lab_pin.sym} 1040 1800 0 0 {name=l170 lab=vssa}
T {clears set2 in reset so no decision is remembered} 1060 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1800 0 0 {name=MA5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1830 0 0 {name=l171 lab=clkb}
C {lab_pin.sym} 1340 1800 0 0 {name=l172 lab=clk}
C {lab_pin.sym} 1380 1770 0 0 {name=l173 lab=vdda}
C {lab_pin.sym} 1380 1800 0 0 {name=l174 lab=vdda}
T {clock inverter} 1400 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1800 0 0 {name=MA6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 0 0 {name=l175 lab=clkb}
C {lab_pin.sym} 1680 1800 0 0 {name=l176 lab=clk}
C {lab_pin.sym} 1720 1830 0 0 {name=l177 lab=vssa}
C {lab_pin.sym} 1720 1800 0 0 {name=l178 lab=vssa}
T {clock inverter} 1740 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1800 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1770 0 0 {name=l179 lab=qb}
C {lab_pin.sym} 2020 1800 0 0 {name=l180 lab=set1}
C {lab_pin.sym} 2060 1830 0 0 {name=l181 lab=vssa}
C {lab_pin.sym} 2060 1800 0 0 {name=l182 lab=vssa}
T {sets q} 2080 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1800 0 0 {name=MS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l183 lab=q}
C {lab_pin.sym} 2360 1800 0 0 {name=l184 lab=set2}
C {lab_pin.sym} 2400 1830 0 0 {name=l185 lab=vssa}
C {lab_pin.sym} 2400 1800 0 0 {name=l186 lab=vssa}
T {clears q} 2420 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1800 0 0 {name=MH1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1830 0 0 {name=l187 lab=q}
C {lab_pin.sym} 2700 1800 0 0 {name=l188 lab=qb}
C {lab_pin.sym} 2740 1770 0 0 {name=l189 lab=vdda}
C {lab_pin.sym} 2740 1800 0 0 {name=l190 lab=vdda}
T {weak keeper, MS4 wins by 10x} 2760 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 1800 0 0 {name=MH2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1770 0 0 {name=l191 lab=q}
C {lab_pin.sym} 3040 1800 0 0 {name=l192 lab=qb}
C {lab_pin.sym} 3080 1830 0 0 {name=l193 lab=vssa}
C {lab_pin.sym} 3080 1800 0 0 {name=l194 lab=vssa}
T {weak keeper} 3100 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 1800 0 0 {name=MH3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1830 0 0 {name=l195 lab=qb}
C {lab_pin.sym} 3380 1800 0 0 {name=l196 lab=q}
C {lab_pin.sym} 3420 1770 0 0 {name=l197 lab=vdda}
C {lab_pin.sym} 3420 1800 0 0 {name=l198 lab=vdda}
T {weak keeper, MS3 wins by 10x} 3440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 1800 0 0 {name=MH4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 1770 0 0 {name=l199 lab=qb}
C {lab_pin.sym} 3720 1800 0 0 {name=l200 lab=q}
C {lab_pin.sym} 3760 1830 0 0 {name=l201 lab=vssa}
C {lab_pin.sym} 3760 1800 0 0 {name=l202 lab=vssa}
T {weak keeper} 3780 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 1800 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4100 1830 0 0 {name=l203 lab=dec}
C {lab_pin.sym} 4060 1800 0 0 {name=l204 lab=qb}
C {lab_pin.sym} 4100 1770 0 0 {name=l205 lab=vddd}
C {lab_pin.sym} 4100 1800 0 0 {name=l206 lab=vddd}
T {vddd inverter, gate swings to vdda} 4120 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 1800 0 0 {name=MO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 1770 0 0 {name=l207 lab=dec}
C {lab_pin.sym} 4400 1800 0 0 {name=l208 lab=qb}
C {lab_pin.sym} 4440 1830 0 0 {name=l209 lab=vssa}
C {lab_pin.sym} 4440 1800 0 0 {name=l210 lab=vssa}
T {vddd inverter} 4460 1840 0 0 0.15 0.15 {}
T {decoupling and wire estimates} -100 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CD1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l211 lab=vcn}
C {lab_pin.sym} 0 2130 0 0 {name=l212 lab=vssa}
T {decap, x swing couples into vcn through the cascode gates} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 2100 0 0 {name=CD2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2070 0 0 {name=l213 lab=vclamp}
C {lab_pin.sym} 340 2130 0 0 {name=l214 lab=vssa}
T {decap, x swing couples into vclamp through the clamp gates} 380 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 680 2100 0 0 {name=CW1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 2070 0 0 {name=l215 lab=inp}
C {lab_pin.sym} 680 2130 0 0 {name=l216 lab=vssa}
T {wire estimate 5 fF} 720 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1020 2100 0 0 {name=CW2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 0 {name=l217 lab=inn}
C {lab_pin.sym} 1020 2130 0 0 {name=l218 lab=vssa}
T {wire estimate 5 fF} 1060 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 2100 0 0 {name=CW3 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 2070 0 0 {name=l219 lab=f1}
C {lab_pin.sym} 1360 2130 0 0 {name=l220 lab=vssa}
T {wire estimate 2 fF} 1400 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2100 0 0 {name=CW4 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 0 {name=l221 lab=f2}
C {lab_pin.sym} 1700 2130 0 0 {name=l222 lab=vssa}
T {wire estimate 2 fF} 1740 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2040 2100 0 0 {name=CW5 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 2070 0 0 {name=l223 lab=x1}
C {lab_pin.sym} 2040 2130 0 0 {name=l224 lab=vssa}
T {wire estimate 2 fF} 2080 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2380 2100 0 0 {name=CW6 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2380 2070 0 0 {name=l225 lab=x2}
C {lab_pin.sym} 2380 2130 0 0 {name=l226 lab=vssa}
T {wire estimate 2 fF} 2420 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2720 2100 0 0 {name=CW7 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 0 {name=l227 lab=o1}
C {lab_pin.sym} 2720 2130 0 0 {name=l228 lab=vssa}
T {wire estimate 2 fF} 2760 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3060 2100 0 0 {name=CW8 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 2070 0 0 {name=l229 lab=o2}
C {lab_pin.sym} 3060 2130 0 0 {name=l230 lab=vssa}
T {wire estimate 2 fF} 3100 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3400 2100 0 0 {name=CW9 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 2070 0 0 {name=l231 lab=dec}
C {lab_pin.sym} 3400 2130 0 0 {name=l232 lab=vssa}
T {wire estimate 10 fF to the controller} 3440 2140 0 0 0.15 0.15 {}
T {offset trim, code 32 balanced} -100 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MI0a l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l233 lab=nb0}
C {lab_pin.sym} -20 2400 0 0 {name=l234 lab=trim0}
C {lab_pin.sym} 20 2370 0 0 {name=l235 lab=vddd}
C {lab_pin.sym} 20 2400 0 0 {name=l236 lab=vddd}
T {vddd inverter} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2400 0 0 {name=MI0b l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2370 0 0 {name=l237 lab=nb0}
C {lab_pin.sym} 320 2400 0 0 {name=l238 lab=trim0}
C {lab_pin.sym} 360 2430 0 0 {name=l239 lab=vssa}
C {lab_pin.sym} 360 2400 0 0 {name=l240 lab=vssa}
T {vddd inverter} 380 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 2400 0 0 {name=MD0 l=24u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2370 0 0 {name=l241 lab=ts0}
C {lab_pin.sym} 660 2400 0 0 {name=l242 lab=vtn}
C {lab_pin.sym} 700 2430 0 0 {name=l243 lab=vssa}
C {lab_pin.sym} 700 2400 0 0 {name=l244 lab=vssa}
T {1 units of 0.5 um fingers, long for 2.5% unit matching} 720 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 2400 0 0 {name=MW0a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l245 lab=d1}
C {lab_pin.sym} 1000 2400 0 0 {name=l246 lab=trim0}
C {lab_pin.sym} 1040 2430 0 0 {name=l247 lab=ts0}
C {lab_pin.sym} 1040 2400 0 0 {name=l248 lab=vssa}
T {to d1 when set, lowers the offset} 1060 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 2400 0 0 {name=MW0b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2370 0 0 {name=l249 lab=vdda}
C {lab_pin.sym} 1340 2400 0 0 {name=l250 lab=nb0}
C {lab_pin.sym} 1380 2430 0 0 {name=l251 lab=ts0}
C {lab_pin.sym} 1380 2400 0 0 {name=l252 lab=vssa}
T {dump when clear, holds ts near its d1 level} 1400 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2400 0 0 {name=MI1a l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2430 0 0 {name=l253 lab=nb1}
C {lab_pin.sym} 1680 2400 0 0 {name=l254 lab=trim1}
C {lab_pin.sym} 1720 2370 0 0 {name=l255 lab=vddd}
C {lab_pin.sym} 1720 2400 0 0 {name=l256 lab=vddd}
T {vddd inverter} 1740 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 2400 0 0 {name=MI1b l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2370 0 0 {name=l257 lab=nb1}
C {lab_pin.sym} 2020 2400 0 0 {name=l258 lab=trim1}
C {lab_pin.sym} 2060 2430 0 0 {name=l259 lab=vssa}
C {lab_pin.sym} 2060 2400 0 0 {name=l260 lab=vssa}
T {vddd inverter} 2080 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 2400 0 0 {name=MD1 l=24u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l261 lab=ts1}
C {lab_pin.sym} 2360 2400 0 0 {name=l262 lab=vtn}
C {lab_pin.sym} 2400 2430 0 0 {name=l263 lab=vssa}
C {lab_pin.sym} 2400 2400 0 0 {name=l264 lab=vssa}
T {2 units of 0.5 um fingers, long for 2.5% unit matching} 2420 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 2400 0 0 {name=MW1a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2370 0 0 {name=l265 lab=d1}
C {lab_pin.sym} 2700 2400 0 0 {name=l266 lab=trim1}
C {lab_pin.sym} 2740 2430 0 0 {name=l267 lab=ts1}
C {lab_pin.sym} 2740 2400 0 0 {name=l268 lab=vssa}
T {to d1 when set, lowers the offset} 2760 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 2400 0 0 {name=MW1b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 2370 0 0 {name=l269 lab=vdda}
C {lab_pin.sym} 3040 2400 0 0 {name=l270 lab=nb1}
C {lab_pin.sym} 3080 2430 0 0 {name=l271 lab=ts1}
C {lab_pin.sym} 3080 2400 0 0 {name=l272 lab=vssa}
T {dump when clear, holds ts near its d1 level} 3100 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 2400 0 0 {name=MI2a l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 2430 0 0 {name=l273 lab=nb2}
C {lab_pin.sym} 3380 2400 0 0 {name=l274 lab=trim2}
C {lab_pin.sym} 3420 2370 0 0 {name=l275 lab=vddd}
C {lab_pin.sym} 3420 2400 0 0 {name=l276 lab=vddd}
T {vddd inverter} 3440 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 2400 0 0 {name=MI2b l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 2370 0 0 {name=l277 lab=nb2}
C {lab_pin.sym} 3720 2400 0 0 {name=l278 lab=trim2}
C {lab_pin.sym} 3760 2430 0 0 {name=l279 lab=vssa}
C {lab_pin.sym} 3760 2400 0 0 {name=l280 lab=vssa}
T {vddd inverter} 3780 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 2400 0 0 {name=MD2 l=24u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 2370 0 0 {name=l281 lab=ts2}
C {lab_pin.sym} 4060 2400 0 0 {name=l282 lab=vtn}
C {lab_pin.sym} 4100 2430 0 0 {name=l283 lab=vssa}
C {lab_pin.sym} 4100 2400 0 0 {name=l284 lab=vssa}
T {4 units of 0.5 um fingers, long for 2.5% unit matching} 4120 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 2400 0 0 {name=MW2a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 2370 0 0 {name=l285 lab=d1}
C {lab_pin.sym} 4400 2400 0 0 {name=l286 lab=trim2}
C {lab_pin.sym} 4440 2430 0 0 {name=l287 lab=ts2}
C {lab_pin.sym} 4440 2400 0 0 {name=l288 lab=vssa}
T {to d1 when set, lowers the offset} 4460 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 2400 0 0 {name=MW2b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 2370 0 0 {name=l289 lab=vdda}
C {lab_pin.sym} 4740 2400 0 0 {name=l290 lab=nb2}
C {lab_pin.sym} 4780 2430 0 0 {name=l291 lab=ts2}
C {lab_pin.sym} 4780 2400 0 0 {name=l292 lab=vssa}
T {dump when clear, holds ts near its d1 level} 4800 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 2400 0 0 {name=MI3a l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 2430 0 0 {name=l293 lab=nb3}
C {lab_pin.sym} 5080 2400 0 0 {name=l294 lab=trim3}
C {lab_pin.sym} 5120 2370 0 0 {name=l295 lab=vddd}
C {lab_pin.sym} 5120 2400 0 0 {name=l296 lab=vddd}
T {vddd inverter} 5140 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 2400 0 0 {name=MI3b l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 2370 0 0 {name=l297 lab=nb3}
C {lab_pin.sym} 5420 2400 0 0 {name=l298 lab=trim3}
C {lab_pin.sym} 5460 2430 0 0 {name=l299 lab=vssa}
C {lab_pin.sym} 5460 2400 0 0 {name=l300 lab=vssa}
T {vddd inverter} 5480 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5780 2400 0 0 {name=MD3 l=24u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5800 2370 0 0 {name=l301 lab=ts3}
C {lab_pin.sym} 5760 2400 0 0 {name=l302 lab=vtn}
C {lab_pin.sym} 5800 2430 0 0 {name=l303 lab=vssa}
C {lab_pin.sym} 5800 2400 0 0 {name=l304 lab=vssa}
T {8 units of 0.5 um fingers, long for 2.5% unit matching} 5820 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6120 2400 0 0 {name=MW3a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6140 2370 0 0 {name=l305 lab=d1}
C {lab_pin.sym} 6100 2400 0 0 {name=l306 lab=trim3}
C {lab_pin.sym} 6140 2430 0 0 {name=l307 lab=ts3}
C {lab_pin.sym} 6140 2400 0 0 {name=l308 lab=vssa}
T {to d1 when set, lowers the offset} 6160 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6460 2400 0 0 {name=MW3b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6480 2370 0 0 {name=l309 lab=vdda}
C {lab_pin.sym} 6440 2400 0 0 {name=l310 lab=nb3}
C {lab_pin.sym} 6480 2430 0 0 {name=l311 lab=ts3}
C {lab_pin.sym} 6480 2400 0 0 {name=l312 lab=vssa}
T {dump when clear, holds ts near its d1 level} 6500 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 2400 0 0 {name=MI4a l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 2430 0 0 {name=l313 lab=nb4}
C {lab_pin.sym} 6780 2400 0 0 {name=l314 lab=trim4}
C {lab_pin.sym} 6820 2370 0 0 {name=l315 lab=vddd}
C {lab_pin.sym} 6820 2400 0 0 {name=l316 lab=vddd}
T {vddd inverter} 6840 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7140 2400 0 0 {name=MI4b l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7160 2370 0 0 {name=l317 lab=nb4}
C {lab_pin.sym} 7120 2400 0 0 {name=l318 lab=trim4}
C {lab_pin.sym} 7160 2430 0 0 {name=l319 lab=vssa}
C {lab_pin.sym} 7160 2400 0 0 {name=l320 lab=vssa}
T {vddd inverter} 7180 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 2400 0 0 {name=MD4 l=24u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7500 2370 0 0 {name=l321 lab=ts4}
C {lab_pin.sym} 7460 2400 0 0 {name=l322 lab=vtn}
C {lab_pin.sym} 7500 2430 0 0 {name=l323 lab=vssa}
C {lab_pin.sym} 7500 2400 0 0 {name=l324 lab=vssa}
T {16 units of 0.5 um fingers, long for 2.5% unit matching} 7520 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7820 2400 0 0 {name=MW4a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7840 2370 0 0 {name=l325 lab=d1}
C {lab_pin.sym} 7800 2400 0 0 {name=l326 lab=trim4}
C {lab_pin.sym} 7840 2430 0 0 {name=l327 lab=ts4}
C {lab_pin.sym} 7840 2400 0 0 {name=l328 lab=vssa}
T {to d1 when set, lowers the offset} 7860 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8160 2400 0 0 {name=MW4b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 2370 0 0 {name=l329 lab=vdda}
C {lab_pin.sym} 8140 2400 0 0 {name=l330 lab=nb4}
C {lab_pin.sym} 8180 2430 0 0 {name=l331 lab=ts4}
C {lab_pin.sym} 8180 2400 0 0 {name=l332 lab=vssa}
T {dump when clear, holds ts near its d1 level} 8200 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 2400 0 0 {name=MI5a l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 2430 0 0 {name=l333 lab=nb5}
C {lab_pin.sym} 8480 2400 0 0 {name=l334 lab=trim5}
C {lab_pin.sym} 8520 2370 0 0 {name=l335 lab=vddd}
C {lab_pin.sym} 8520 2400 0 0 {name=l336 lab=vddd}
T {vddd inverter} 8540 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8840 2400 0 0 {name=MI5b l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8860 2370 0 0 {name=l337 lab=nb5}
C {lab_pin.sym} 8820 2400 0 0 {name=l338 lab=trim5}
C {lab_pin.sym} 8860 2430 0 0 {name=l339 lab=vssa}
C {lab_pin.sym} 8860 2400 0 0 {name=l340 lab=vssa}
T {vddd inverter} 8880 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9180 2400 0 0 {name=MD5 l=24u w=16u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9200 2370 0 0 {name=l341 lab=ts5}
C {lab_pin.sym} 9160 2400 0 0 {name=l342 lab=vtn}
C {lab_pin.sym} 9200 2430 0 0 {name=l343 lab=vssa}
C {lab_pin.sym} 9200 2400 0 0 {name=l344 lab=vssa}
T {32 units of 0.5 um fingers, long for 2.5% unit matching} 9220 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9520 2400 0 0 {name=MW5a l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9540 2370 0 0 {name=l345 lab=d1}
C {lab_pin.sym} 9500 2400 0 0 {name=l346 lab=trim5}
C {lab_pin.sym} 9540 2430 0 0 {name=l347 lab=ts5}
C {lab_pin.sym} 9540 2400 0 0 {name=l348 lab=vssa}
T {to d1 when set, lowers the offset} 9560 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9860 2400 0 0 {name=MW5b l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9880 2370 0 0 {name=l349 lab=vdda}
C {lab_pin.sym} 9840 2400 0 0 {name=l350 lab=nb5}
C {lab_pin.sym} 9880 2430 0 0 {name=l351 lab=ts5}
C {lab_pin.sym} 9880 2400 0 0 {name=l352 lab=vssa}
T {dump when clear, holds ts near its d1 level} 9900 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10200 2400 0 0 {name=MD6 l=24u w=16u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10220 2370 0 0 {name=l353 lab=ts6}
C {lab_pin.sym} 10180 2400 0 0 {name=l354 lab=vtn}
C {lab_pin.sym} 10220 2430 0 0 {name=l355 lab=vssa}
C {lab_pin.sym} 10220 2400 0 0 {name=l356 lab=vssa}
T {fixed 32 units, so code 32 is balanced} 10240 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10540 2400 0 0 {name=MW6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10560 2370 0 0 {name=l357 lab=d2}
C {lab_pin.sym} 10520 2400 0 0 {name=l358 lab=vddd}
C {lab_pin.sym} 10560 2430 0 0 {name=l359 lab=ts6}
C {lab_pin.sym} 10560 2400 0 0 {name=l360 lab=vssa}
T {always on, matches the bit switches} 10580 2440 0 0 0.15 0.15 {}
