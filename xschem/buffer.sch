v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
T {bias from ibias} -20 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {5 uA reference diode, 4 um long to match its mirrors} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPT l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdda}
T {8x MPB, 40 uA tail in idle and on} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPN l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdda}
T {1x MPB, 5 uA into MNB} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNB l=10u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vssa}
T {sets vbn, MN3 at an eighth of its W/L} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 770 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vdda}
T {half of MPB, 2.5 uA into MNC} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNC l=14u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vssa}
T {narrow and long so the folding nodes sit near 0.45 V with the cascodes saturated in idle} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNV l=10u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=vcp}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vssa}
T {half of MNB, 2.5 uA into MPV} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPV l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 20 1370 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 20 1400 0 0 {name=l32 lab=vdda}
T {long, vcp about 1.6 V under vdda} 60 1380 0 0 0.2 0.2 {}
T {vbn start-up} 880 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPS l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=su}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 920 -30 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vdda}
T {8x MPB, 40 uA charges the vbn line} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=su}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=kick}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vssa}
T {start-up switch, short to open fast} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPK l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l41 lab=kick}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 920 370 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 920 400 0 0 {name=l44 lab=vdda}
T {quarter of MPB, 1.25 uA detector load} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MNK l=10u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l45 lab=kick}
C {lab_pin.sym} 880 600 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 920 630 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 920 600 0 0 {name=l48 lab=vssa}
T {half of MNB, opens MNS once vbn is within 0.15 V of its final value} 960 580 0 0 0.2 0.2 {}
T {input pair, well on tail} 880 810 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MP1 l=1.25u w=240u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l49 lab=fold1}
C {lab_pin.sym} 880 900 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 920 870 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 920 900 0 0 {name=l52 lab=tail}
T {300 um2, 1.25 um long against length mismatch; a longer pair recharges its tail too slowly after a slew} 960 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=MP2 l=1.25u w=240u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 0 {name=l53 lab=fold2}
C {lab_pin.sym} 880 1100 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 920 1070 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 920 1100 0 0 {name=l56 lab=tail}
T {matched to MP1, gate wired to out one level up} 960 1080 0 0 0.2 0.2 {}
T {folding sinks and cascodes} 1780 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN3 l=14u w=78u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l57 lab=fold1}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=vssa}
T {8x MNB W/L, 40 uA equals the tail for full slew current; 1092 um2 for match} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN4 l=14u w=78u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l61 lab=fold2}
C {lab_pin.sym} 1780 200 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1820 230 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 1820 200 0 0 {name=l64 lab=vssa}
T {matched to MN3} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MN5 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1780 400 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 1820 430 0 0 {name=l67 lab=fold1}
C {lab_pin.sym} 1820 400 0 0 {name=l68 lab=vssa}
T {output side cascode, 1 um for a fast folding node} 1860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MN6 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l69 lab=nl2}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 1820 630 0 0 {name=l71 lab=fold2}
C {lab_pin.sym} 1820 600 0 0 {name=l72 lab=vssa}
T {matched to MN5} 1860 580 0 0 0.2 0.2 {}
T {pmos mirror loads} 2680 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MP7 l=3u w=21u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l73 lab=x1}
C {lab_pin.sym} 2680 0 0 0 {name=l74 lab=nl}
C {lab_pin.sym} 2720 -30 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 2720 0 0 0 {name=l76 lab=vdda}
T {20 uA mirror, 63 um2 for match at the W/L that still saturates in idle at ss_hot} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 200 0 0 {name=MP8 l=3u w=21u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 0 {name=l77 lab=x2}
C {lab_pin.sym} 2680 200 0 0 {name=l78 lab=nl}
C {lab_pin.sym} 2720 170 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 2720 200 0 0 {name=l80 lab=vdda}
T {matched to MP7} 2760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MP9 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 430 0 0 {name=l81 lab=nl}
C {lab_pin.sym} 2680 400 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 2720 370 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 2720 400 0 0 {name=l84 lab=vdda}
T {mirror cascode, wide to keep MP7 out of triode} 2760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 600 0 0 {name=MP10 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 630 0 0 {name=l85 lab=na}
C {lab_pin.sym} 2680 600 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 2720 570 0 0 {name=l87 lab=x2}
C {lab_pin.sym} 2720 600 0 0 {name=l88 lab=vdda}
T {matched to MP9} 2760 580 0 0 0.2 0.2 {}
T {floating class-AB control and its replica} 3580 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MFP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 3580 0 0 0 {name=l90 lab=vabp}
C {lab_pin.sym} 3620 -30 0 0 {name=l91 lab=na}
C {lab_pin.sym} 3620 0 0 0 {name=l92 lab=na}
T {2x MR2P's width at its density when on} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MFN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l93 lab=na}
C {lab_pin.sym} 3580 200 0 0 {name=l94 lab=vabn}
C {lab_pin.sym} 3620 230 0 0 {name=l95 lab=nb}
C {lab_pin.sym} 3620 200 0 0 {name=l96 lab=vssa}
T {2x MR2N's width at its density when on} 3660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 400 0 0 {name=MFP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 430 0 0 {name=l97 lab=nl2}
C {lab_pin.sym} 3580 400 0 0 {name=l98 lab=vabp}
C {lab_pin.sym} 3620 370 0 0 {name=l99 lab=nl}
C {lab_pin.sym} 3620 400 0 0 {name=l100 lab=nl}
T {replica of MFP, balances the folding nodes} 3660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 600 0 0 {name=MFN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l101 lab=nl}
C {lab_pin.sym} 3580 600 0 0 {name=l102 lab=vabn}
C {lab_pin.sym} 3620 630 0 0 {name=l103 lab=nl2}
C {lab_pin.sym} 3620 600 0 0 {name=l104 lab=vssa}
T {replica of MFN} 3660 580 0 0 0.2 0.2 {}
T {class-AB reference stacks} 4480 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 0 0 0 {name=MR1P l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 30 0 0 {name=l105 lab=r1p}
C {lab_pin.sym} 4480 0 0 0 {name=l106 lab=r1p}
C {lab_pin.sym} 4520 -30 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 4520 0 0 0 {name=l108 lab=vdda}
T {1/80 of MPO, sets its quiescent current} 4560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 200 0 0 {name=MR2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 230 0 0 {name=l109 lab=vabp}
C {lab_pin.sym} 4480 200 0 0 {name=l110 lab=vabp}
C {lab_pin.sym} 4520 170 0 0 {name=l111 lab=r1p}
C {lab_pin.sym} 4520 200 0 0 {name=l112 lab=r1p}
T {MFP's density when on} 4560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 400 0 0 {name=MR1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 0 {name=l113 lab=r1n}
C {lab_pin.sym} 4480 400 0 0 {name=l114 lab=r1n}
C {lab_pin.sym} 4520 430 0 0 {name=l115 lab=vssa}
C {lab_pin.sym} 4520 400 0 0 {name=l116 lab=vssa}
T {1/80 of MNO, sets its quiescent current} 4560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 600 0 0 {name=MR2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l117 lab=vabn}
C {lab_pin.sym} 4480 600 0 0 {name=l118 lab=vabn}
C {lab_pin.sym} 4520 630 0 0 {name=l119 lab=r1n}
C {lab_pin.sym} 4520 600 0 0 {name=l120 lab=vssa}
T {MFN's density when on} 4560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 800 0 0 {name=MSB1 l=10u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 770 0 0 {name=l121 lab=vabp}
C {lab_pin.sym} 4480 800 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 4520 830 0 0 {name=l123 lab=vssa}
C {lab_pin.sym} 4520 800 0 0 {name=l124 lab=vssa}
T {quarter of MNB, 1.25 uA stack current in idle} 4560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1000 0 0 {name=MSB2 l=10u w=5.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 970 0 0 {name=l125 lab=sw1}
C {lab_pin.sym} 4480 1000 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 4520 1030 0 0 {name=l127 lab=vssa}
C {lab_pin.sym} 4520 1000 0 0 {name=l128 lab=vssa}
T {three quarters of MNB, 3.75 uA more when on} 4560 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1200 0 0 {name=MSW1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 0 {name=l129 lab=vabp}
C {lab_pin.sym} 4480 1200 0 0 {name=l130 lab=en}
C {lab_pin.sym} 4520 1230 0 0 {name=l131 lab=sw1}
C {lab_pin.sym} 4520 1200 0 0 {name=l132 lab=vssa}
T {smallest switch for 3.75 uA} 4560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1400 0 0 {name=MSB3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1430 0 0 {name=l133 lab=vabn}
C {lab_pin.sym} 4480 1400 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 4520 1370 0 0 {name=l135 lab=vdda}
C {lab_pin.sym} 4520 1400 0 0 {name=l136 lab=vdda}
T {quarter of MPB, 1.25 uA stack current in idle} 4560 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1600 0 0 {name=MSB4 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1630 0 0 {name=l137 lab=sw2}
C {lab_pin.sym} 4480 1600 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 4520 1570 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 4520 1600 0 0 {name=l140 lab=vdda}
T {three quarters of MPB, 3.75 uA more when on} 4560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1800 0 0 {name=MSW2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1830 0 0 {name=l141 lab=vabn}
C {lab_pin.sym} 4480 1800 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 4520 1770 0 0 {name=l143 lab=sw2}
C {lab_pin.sym} 4520 1800 0 0 {name=l144 lab=vdda}
T {smallest switch for 3.75 uA} 4560 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 2000 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 2030 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 4480 2000 0 0 {name=l146 lab=en}
C {lab_pin.sym} 4520 1970 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 4520 2000 0 0 {name=l148 lab=vdda}
T {enable inverter, drives one switch gate} 4560 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 2200 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 2170 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 4480 2200 0 0 {name=l150 lab=en}
C {lab_pin.sym} 4520 2230 0 0 {name=l151 lab=vssa}
C {lab_pin.sym} 4520 2200 0 0 {name=l152 lab=vssa}
T {enable inverter} 4560 2180 0 0 0.2 0.2 {}
T {output stage} 5380 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 0 0 0 {name=MPO l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 30 0 0 {name=l153 lab=out}
C {lab_pin.sym} 5380 0 0 0 {name=l154 lab=na}
C {lab_pin.sym} 5420 -30 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} 5420 0 0 0 {name=l156 lab=vdda}
T {400 uA when on, 80x MR1P} 5460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 200 0 0 {name=MNO l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 0 {name=l157 lab=out}
C {lab_pin.sym} 5380 200 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 5420 230 0 0 {name=l159 lab=vssa}
C {lab_pin.sym} 5420 200 0 0 {name=l160 lab=vssa}
T {80x MR1N, sinks the share step at a 0.2 V output} 5460 180 0 0 0.2 0.2 {}
T {compensation on both output gates} 5380 410 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 5400 500 0 0 {name=CCP model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 470 0 0 {name=l161 lab=zp}
C {lab_pin.sym} 5400 530 0 0 {name=l162 lab=out}
T {Miller capacitor to the pmos gate, 19 um for 66 deg at ff_cold} 5460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 700 0 0 {name=RZP w=1u l=30u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 670 0 0 {name=l163 lab=na}
C {lab_pin.sym} 5400 730 0 0 {name=l164 lab=zp}
T {8 kohm, zero near the output pole, wins back the slower mirror pole} 5460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 900 0 0 {name=CCN model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 870 0 0 {name=l165 lab=zn}
C {lab_pin.sym} 5400 930 0 0 {name=l166 lab=out}
T {matched to CCP on the nmos gate} 5460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 1100 0 0 {name=RZN w=1u l=30u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 1070 0 0 {name=l167 lab=nb}
C {lab_pin.sym} 5400 1130 0 0 {name=l168 lab=zn}
T {matched to RZP} 5460 1080 0 0 0.2 0.2 {}
T {wire estimates} 6280 -90 0 0 0.35 0.35 {}
C {capa.sym} 6300 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6300 -30 0 0 {name=l169 lab=out}
C {lab_pin.sym} 6300 30 0 0 {name=l170 lab=vssa}
T {output to its switches} 6360 -20 0 0 0.2 0.2 {}
C {capa.sym} 6300 200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6300 170 0 0 {name=l171 lab=na}
C {lab_pin.sym} 6300 230 0 0 {name=l172 lab=vssa}
T {pmos output gate} 6360 180 0 0 0.2 0.2 {}
C {capa.sym} 6300 400 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6300 370 0 0 {name=l173 lab=nb}
C {lab_pin.sym} 6300 430 0 0 {name=l174 lab=vssa}
T {nmos output gate} 6360 380 0 0 0.2 0.2 {}
C {capa.sym} 6300 600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6300 570 0 0 {name=l175 lab=inp}
C {lab_pin.sym} 6300 630 0 0 {name=l176 lab=vssa}
T {input} 6360 580 0 0 0.2 0.2 {}
C {capa.sym} 6300 800 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6300 770 0 0 {name=l177 lab=zp}
C {lab_pin.sym} 6300 830 0 0 {name=l178 lab=vssa}
T {zero node} 6360 780 0 0 0.2 0.2 {}
C {capa.sym} 6300 1000 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6300 970 0 0 {name=l179 lab=zn}
C {lab_pin.sym} 6300 1030 0 0 {name=l180 lab=vssa}
T {zero node} 6360 980 0 0 0.2 0.2 {}
