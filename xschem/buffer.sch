v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/gen_buffer.py} -400 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {5 uA reference diode} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPT l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdda}
T {8x reference, 40 uA tail in idle and on} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPN l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdda}
T {5 uA into nmos diode} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNB l=10u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vssa}
T {sink reference, one finger of MN3} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 770 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vdda}
T {2.5 uA cascode bias} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNC l=14u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vssa}
T {folding nodes near 0.45 V, cascodes saturated in idle} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNV l=10u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=vcp}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vssa}
T {2.5 uA cascode bias} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPV l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 20 1370 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 20 1400 0 0 {name=l32 lab=vdda}
T {vcp about 1.6 V under vdda} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPS l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l33 lab=su}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 720 -30 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=vdda}
T {40 uA charges the vbn line} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MNS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l37 lab=su}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=kick}
C {lab_pin.sym} 720 230 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 720 200 0 0 {name=l40 lab=vssa}
T {start-up switch} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MPK l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l41 lab=kick}
C {lab_pin.sym} 680 400 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 720 370 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 720 400 0 0 {name=l44 lab=vdda}
T {1.25 uA detector load} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MNK l=10u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l45 lab=kick}
C {lab_pin.sym} 680 600 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 720 630 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 720 600 0 0 {name=l48 lab=vssa}
T {half of MNB, trips below final vbn} 760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MP1 l=1u w=240u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l49 lab=fold1}
C {lab_pin.sym} 680 800 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 720 770 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 720 800 0 0 {name=l52 lab=tail}
T {240 um2 for 0.66 mV sigma, less gate charge on the source node} 760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MP2 l=1u w=240u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1030 0 0 {name=l53 lab=fold2}
C {lab_pin.sym} 680 1000 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 720 970 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 720 1000 0 0 {name=l56 lab=tail}
T {matched to MP1, gate wired to out outside the cell} 760 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MN3 l=10u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l57 lab=fold1}
C {lab_pin.sym} 680 1200 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 720 1230 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 720 1200 0 0 {name=l60 lab=vssa}
T {8x MNB, 40 uA equals the tail for full slew current} 760 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1400 0 0 {name=MN4 l=10u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l61 lab=fold2}
C {lab_pin.sym} 680 1400 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 720 1430 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 720 1400 0 0 {name=l64 lab=vssa}
T {matched to MN3} 760 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN5 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 1420 30 0 0 {name=l67 lab=fold1}
C {lab_pin.sym} 1420 0 0 0 {name=l68 lab=vssa}
T {output side cascode} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MN6 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=nl2}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 1420 230 0 0 {name=l71 lab=fold2}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vssa}
T {mirror side cascode} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MP7 l=1.5u w=10.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l73 lab=x1}
C {lab_pin.sym} 1380 400 0 0 {name=l74 lab=nl}
C {lab_pin.sym} 1420 370 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 1420 400 0 0 {name=l76 lab=vdda}
T {20 uA mirror, short for its pole} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MP8 l=1.5u w=10.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l77 lab=x2}
C {lab_pin.sym} 1380 600 0 0 {name=l78 lab=nl}
C {lab_pin.sym} 1420 570 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 1420 600 0 0 {name=l80 lab=vdda}
T {matched to MP7} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MP9 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l81 lab=nl}
C {lab_pin.sym} 1380 800 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 1420 770 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 1420 800 0 0 {name=l84 lab=vdda}
T {mirror cascode} 1460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MP10 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l85 lab=na}
C {lab_pin.sym} 1380 1000 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 1420 970 0 0 {name=l87 lab=x2}
C {lab_pin.sym} 1420 1000 0 0 {name=l88 lab=vdda}
T {output cascode} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MFP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 1380 1200 0 0 {name=l90 lab=vabp}
C {lab_pin.sym} 1420 1170 0 0 {name=l91 lab=na}
C {lab_pin.sym} 1420 1200 0 0 {name=l92 lab=na}
T {floating pair pmos} 1460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MFN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l93 lab=na}
C {lab_pin.sym} 1380 1400 0 0 {name=l94 lab=vabn}
C {lab_pin.sym} 1420 1430 0 0 {name=l95 lab=nb}
C {lab_pin.sym} 1420 1400 0 0 {name=l96 lab=vssa}
T {floating pair nmos} 1460 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MFP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l97 lab=nl2}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=vabp}
C {lab_pin.sym} 2120 -30 0 0 {name=l99 lab=nl}
C {lab_pin.sym} 2120 0 0 0 {name=l100 lab=nl}
T {replica of MFP} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MFN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l101 lab=nl}
C {lab_pin.sym} 2080 200 0 0 {name=l102 lab=vabn}
C {lab_pin.sym} 2120 230 0 0 {name=l103 lab=nl2}
C {lab_pin.sym} 2120 200 0 0 {name=l104 lab=vssa}
T {replica of MFN} 2160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MR1P l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l105 lab=r1p}
C {lab_pin.sym} 2080 400 0 0 {name=l106 lab=r1p}
C {lab_pin.sym} 2120 370 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 2120 400 0 0 {name=l108 lab=vdda}
T {1/80 of MPO} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MR2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l109 lab=vabp}
C {lab_pin.sym} 2080 600 0 0 {name=l110 lab=vabp}
C {lab_pin.sym} 2120 570 0 0 {name=l111 lab=r1p}
C {lab_pin.sym} 2120 600 0 0 {name=l112 lab=r1p}
T {MFP density when on} 2160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MR1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l113 lab=r1n}
C {lab_pin.sym} 2080 800 0 0 {name=l114 lab=r1n}
C {lab_pin.sym} 2120 830 0 0 {name=l115 lab=vssa}
C {lab_pin.sym} 2120 800 0 0 {name=l116 lab=vssa}
T {1/80 of MNO} 2160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MR2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l117 lab=vabn}
C {lab_pin.sym} 2080 1000 0 0 {name=l118 lab=vabn}
C {lab_pin.sym} 2120 1030 0 0 {name=l119 lab=r1n}
C {lab_pin.sym} 2120 1000 0 0 {name=l120 lab=vssa}
T {MFN density when on} 2160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MSB1 l=10u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l121 lab=vabp}
C {lab_pin.sym} 2080 1200 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 2120 1230 0 0 {name=l123 lab=vssa}
C {lab_pin.sym} 2120 1200 0 0 {name=l124 lab=vssa}
T {idle stack current 1.25 uA} 2160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=MSB2 l=10u w=5.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l125 lab=sw1}
C {lab_pin.sym} 2080 1400 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 2120 1430 0 0 {name=l127 lab=vssa}
C {lab_pin.sym} 2120 1400 0 0 {name=l128 lab=vssa}
T {extra 3.75 uA when on} 2160 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MSW1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l129 lab=vabp}
C {lab_pin.sym} 2780 0 0 0 {name=l130 lab=en}
C {lab_pin.sym} 2820 30 0 0 {name=l131 lab=sw1}
C {lab_pin.sym} 2820 0 0 0 {name=l132 lab=vssa}
T {enable switch} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=MSB3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=l133 lab=vabn}
C {lab_pin.sym} 2780 200 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 2820 170 0 0 {name=l135 lab=vdda}
C {lab_pin.sym} 2820 200 0 0 {name=l136 lab=vdda}
T {idle stack current 1.25 uA} 2860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MSB4 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 0 {name=l137 lab=sw2}
C {lab_pin.sym} 2780 400 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 2820 370 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 2820 400 0 0 {name=l140 lab=vdda}
T {extra 3.75 uA when on} 2860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MSW2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l141 lab=vabn}
C {lab_pin.sym} 2780 600 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 2820 570 0 0 {name=l143 lab=sw2}
C {lab_pin.sym} 2820 600 0 0 {name=l144 lab=vdda}
T {enable switch} 2860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 2780 800 0 0 {name=l146 lab=en}
C {lab_pin.sym} 2820 770 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 2820 800 0 0 {name=l148 lab=vdda}
T {enable inverter} 2860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1000 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 2780 1000 0 0 {name=l150 lab=en}
C {lab_pin.sym} 2820 1030 0 0 {name=l151 lab=vssa}
C {lab_pin.sym} 2820 1000 0 0 {name=l152 lab=vssa}
T {enable inverter} 2860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MPO l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 0 {name=l153 lab=out}
C {lab_pin.sym} 2780 1200 0 0 {name=l154 lab=na}
C {lab_pin.sym} 2820 1170 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} 2820 1200 0 0 {name=l156 lab=vdda}
T {400 uA when on} 2860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1400 0 0 {name=MNO l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l157 lab=out}
C {lab_pin.sym} 2780 1400 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 2820 1430 0 0 {name=l159 lab=vssa}
C {lab_pin.sym} 2820 1400 0 0 {name=l160 lab=vssa}
T {sinks at 0.2 V output} 2860 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CCP model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l161 lab=zp}
C {lab_pin.sym} 3500 30 0 0 {name=l162 lab=out}
T {miller to pmos gate, 66 deg at ff_cold} 3560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 200 0 0 {name=RZP w=1u l=15u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 170 0 0 {name=l163 lab=na}
C {lab_pin.sym} 3500 230 0 0 {name=l164 lab=zp}
T {4 kohm, zero near the output pole} 3560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 400 0 0 {name=CCN model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 370 0 0 {name=l165 lab=zn}
C {lab_pin.sym} 3500 430 0 0 {name=l166 lab=out}
T {miller to nmos gate} 3560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 600 0 0 {name=RZN w=1u l=15u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 570 0 0 {name=l167 lab=nb}
C {lab_pin.sym} 3500 630 0 0 {name=l168 lab=zn}
T {matched to RZP} 3560 580 0 0 0.2 0.2 {}
C {capa.sym} 3500 800 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 770 0 0 {name=l169 lab=out}
C {lab_pin.sym} 3500 830 0 0 {name=l170 lab=vssa}
T {wire estimate, output to switches} 3560 780 0 0 0.2 0.2 {}
C {capa.sym} 3500 1000 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 970 0 0 {name=l171 lab=na}
C {lab_pin.sym} 3500 1030 0 0 {name=l172 lab=vssa}
T {wire estimate} 3560 980 0 0 0.2 0.2 {}
C {capa.sym} 3500 1200 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 1170 0 0 {name=l173 lab=nb}
C {lab_pin.sym} 3500 1230 0 0 {name=l174 lab=vssa}
T {wire estimate} 3560 1180 0 0 0.2 0.2 {}
C {capa.sym} 3500 1400 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 1370 0 0 {name=l175 lab=inp}
C {lab_pin.sym} 3500 1430 0 0 {name=l176 lab=vssa}
T {wire estimate} 3560 1380 0 0 0.2 0.2 {}
C {capa.sym} 4200 0 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 -30 0 0 {name=l177 lab=zp}
C {lab_pin.sym} 4200 30 0 0 {name=l178 lab=vssa}
T {wire estimate} 4260 -20 0 0 0.2 0.2 {}
C {capa.sym} 4200 200 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 170 0 0 {name=l179 lab=zn}
C {lab_pin.sym} 4200 230 0 0 {name=l180 lab=vssa}
T {wire estimate} 4260 180 0 0 0.2 0.2 {}
