v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cold-end extractor} -400 -420 0 0 0.4 0.4 {}
T {Below the knee the mirrored current cannot hold m at VBE, and N1 draws the shortfall out of q2 as Ib. N1r sets h one VGS above q2, so the threshold of N1 cancels.} -400 -360 0 0 0.2 0.2 {}
T {With comp_off high (comp_off_b low) the cell keeps running and N1 draws Ib from vdd instead of q2, so no node is left floating.} -400 -330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vg}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=vcp}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=q2}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=comp_off_b}

T {PTAT mirror} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P4 l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 1/6: k_b about 1/24 of the 8/2 unit, 0.21 uA at 27 C} 50 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=P4c l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=n4}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 1/1: cascode on vcp, holds the drain of P4 near the unit's} 50 180 0 0 0.2 0.2 {}

T {Knee against VBE} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R4 w=0.5u l=6300u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} 700 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {0.5u x 6300u: about 3.3 MOhm, knee near 0 C against the 96 units of Q2} 750 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=N1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1380 0 0 0 {name=l12 sig_type=std_logic lab=h}
C {lab_pin.sym} 1420 30 0 1 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 1420 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {W/L 4/2: wide, so tens of nA of Ib need little more VGS than the replica} 1450 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=N1r l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l15 sig_type=std_logic lab=h}
C {lab_pin.sym} 1380 200 0 0 {name=l16 sig_type=std_logic lab=h}
C {lab_pin.sym} 1420 230 0 1 {name=l17 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1420 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {W/L 4/2: replica of N1, same size so the thresholds match} 1450 180 0 0 0.2 0.2 {}

T {Replica bias} 2100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=P5 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=h}
C {lab_pin.sym} 2120 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {W/L 0.5/50: about 10 nA into N1r, small so that N1 passes little when it conducts backwards above the knee} 2150 -20 0 0 0.2 0.2 {}

T {Replica return} 2700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=P6 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l41 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2720 30 0 1 {name=l42 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2720 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {W/L 0.5/50: copy of P5} 2750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 200 0 0 {name=N6 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l44 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2680 200 0 0 {name=l45 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2720 230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {W/L 1/10: mirror input} 2750 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 400 0 0 {name=N7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l48 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2680 400 0 0 {name=l49 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2720 430 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 400 0 1 {name=l51 sig_type=std_logic lab=vss}
T {W/L 1/10: draws the replica current back out of q2} 2750 380 0 0 0.2 0.2 {}
T {Ib steering} 2800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=Non l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l60 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2780 0 0 0 {name=l61 sig_type=std_logic lab=comp_off_b}
C {lab_pin.sym} 2820 30 0 1 {name=l62 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2820 0 0 1 {name=l63 sig_type=std_logic lab=vss}
T {W/L 1/1: passes Ib out of q2, over 2 V of gate drive} 2850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=Pdump l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 200 0 0 {name=l65 sig_type=std_logic lab=comp_off_b}
C {lab_pin.sym} 2820 230 0 1 {name=l66 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2820 200 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {W/L 0.5/2: feeds Ib (under 0.1 uA) from vdd with comp_off high; weak so that it and Non, which share a gate, pass a few uA into q2 while comp_off_b switches, and short so that its channel charge, released onto ib as it turns off, stays small (at L 10 um it lifted ib to 4.6 V and stopped the macro transient)} 2850 180 0 0 0.2 0.2 {}

C {capa.sym} 0 440 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 0 410 0 1 {name=l27 sig_type=std_logic lab=q2}
C {lab_pin.sym} 0 470 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate} 50 420 0 0 0.2 0.2 {}

C {capa.sym} 400 440 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 400 410 0 1 {name=l29 sig_type=std_logic lab=comp_off_b}
C {lab_pin.sym} 400 470 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate} 450 420 0 0 0.2 0.2 {}
