v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -180 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=smp}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=smp_b}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vssa}
T {switch} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=hold}
T {350 ohm at 1.0 V and ss_hot, so tracking through 1 kohm stays under 2 ns} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -20 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l5 lab=vin}
C {lab_pin.sym} -20 -20 0 0 {name=l6 lab=smp_b}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 20 10 0 0 {name=l8 lab=hold}
T {half of M1 in width, since with its well on vdda it barely conducts below 1.0 V} 40 -70 0 0 0.2 0.2 {}
T {dummies} 400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M3 l=0.45u w=4.81u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=dummy}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 420 -170 0 0 {name=l12 lab=hold}
T {near half of M1, set in simulation to centre the pedestal over the four corners; 5 to 8 mV per um} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -20 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half of M2 cancels its overlap} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -50 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 380 -20 0 0 {name=l14 lab=smp}
C {lab_pin.sym} 420 -20 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 420 10 0 0 {name=l16 lab=hold}
T {hold} 800 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 800 -170 0 0 {name=l18 lab=vssa}
T {1.00 pF at cap_typ} 820 -250 0 0 0.2 0.2 {}
C {capa.sym} 1000 -200 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 1000 -230 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 1000 -170 0 0 {name=l20 lab=vssa}
C {capa.sym} 1200 -200 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 1200 -230 0 0 {name=l21 lab=vin}
C {lab_pin.sym} 1200 -170 0 0 {name=l22 lab=vssa}
T {wire estimates} 1000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C4 model=cap_cmim w=17.3e-6 l=17.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=vin}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=vssa}
T {0.45 pF on the input side takes the channel charge that leaves M1 on that side during the slow fall. Without it the spread between corners roughly doubles.} 820 -50 0 0 0.2 0.2 {}
T {gate drive} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=smp_b}
C {lab_pin.sym} 20 400 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 20 430 0 0 {name=l28 lab=gate}
T {strong, so tracking starts within 0.5 ns of smp} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l29 lab=gate}
C {lab_pin.sym} -20 540 0 0 {name=l30 lab=smp_b}
C {lab_pin.sym} 20 540 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 20 570 0 0 {name=l32 lab=fall}
T {small, R1 sets the fall} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=R1 w=0.5u l=34u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 0 {name=l33 lab=fall}
C {lab_pin.sym} 0 710 0 0 {name=l34 lab=vssa}
T {About 18 kohm. It slows the gate's fall to 1.2 to 1.6 ns, so most of M1's channel charge leaves through the 1 kohm source and the 0.45 pF input capacitor before M1 opens, and what reaches hold no longer follows the overdrive. Faster edges leave the old slope, slower ones reverse it. rppd, because rhigh's wider spread and temperature drift gave up to +1.8 mV at the crossings.} 40 630 0 0 0.2 0.2 {}
C {capa.sym} 200 540 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 200 510 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 200 570 0 0 {name=l36 lab=vssa}
T {wire estimate} 220 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 420 400 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 420 430 0 0 {name=l40 lab=dummy}
T {The dummy follows gate, not smp_b. Driven from smp_b it would form while M1 still conducts and the source would refill it.} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 540 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l41 lab=dummy}
C {lab_pin.sym} 380 540 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 420 540 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 420 570 0 0 {name=l44 lab=vssa}
T {twice M7 for a low threshold, so the dummy forms as M1 opens at 0.2 V} 440 560 0 0 0.2 0.2 {}
