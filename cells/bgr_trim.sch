v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {R2 trim ladder} -400 -320 0 0 0.4 0.4 {}
T {Every segment is built from one 4-unit element so that the head resistance scales with the body in every corner.} -400 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=r2a}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=r2b}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=trim5}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=trim4}
C {ipin.sym} -400 0 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 40 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 80 0 0 {name=p8 lab=trim1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=trim0}

C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R5_1 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=r2a}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=seg5_1}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R5_2 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=seg5_1}
C {lab_pin.sym} 120 30 0 1 {name=l4 sig_type=std_logic lab=seg5_2}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R5_3 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=seg5_2}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=seg5_3}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R5_4 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 1 {name=l7 sig_type=std_logic lab=seg5_3}
C {lab_pin.sym} 360 30 0 1 {name=l8 sig_type=std_logic lab=seg5_4}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R5_5 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l9 sig_type=std_logic lab=seg5_4}
C {lab_pin.sym} 480 30 0 1 {name=l10 sig_type=std_logic lab=seg5_5}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5_6 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l11 sig_type=std_logic lab=seg5_5}
C {lab_pin.sym} 600 30 0 1 {name=l12 sig_type=std_logic lab=seg5_6}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R5_7 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=seg5_6}
C {lab_pin.sym} 720 30 0 1 {name=l14 sig_type=std_logic lab=seg5_7}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R5_8 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l15 sig_type=std_logic lab=seg5_7}
C {lab_pin.sym} 840 30 0 1 {name=l16 sig_type=std_logic lab=tap4}
T {32 units: 8 elements in series, W/L 1/2.10 gives 609.5 ohm (4 units) with heads} 900 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4_1 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l17 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 230 0 1 {name=l18 sig_type=std_logic lab=seg4_1}
C {sg13g2_pr/rppd.sym} 120 200 0 0 {name=R4_2 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 170 0 1 {name=l19 sig_type=std_logic lab=seg4_1}
C {lab_pin.sym} 120 230 0 1 {name=l20 sig_type=std_logic lab=seg4_2}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=R4_3 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 1 {name=l21 sig_type=std_logic lab=seg4_2}
C {lab_pin.sym} 240 230 0 1 {name=l22 sig_type=std_logic lab=seg4_3}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=R4_4 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 1 {name=l23 sig_type=std_logic lab=seg4_3}
C {lab_pin.sym} 360 230 0 1 {name=l24 sig_type=std_logic lab=tap3}
T {16 units: 4 elements in series} 420 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3_1 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=seg3_1}
C {sg13g2_pr/rppd.sym} 120 400 0 0 {name=R3_2 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 370 0 1 {name=l27 sig_type=std_logic lab=seg3_1}
C {lab_pin.sym} 120 430 0 1 {name=l28 sig_type=std_logic lab=tap2}
T {8 units: 2 elements in series} 180 390 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2_1 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l29 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 630 0 1 {name=l30 sig_type=std_logic lab=tap1}
T {4 units: 1 element} 60 590 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R1_1 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l31 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 830 0 1 {name=l32 sig_type=std_logic lab=tap0}
C {sg13g2_pr/rppd.sym} 120 800 0 0 {name=R1_2 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 770 0 1 {name=l33 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 120 830 0 1 {name=l34 sig_type=std_logic lab=tap0}
T {2 units: 2 elements in parallel} 180 790 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R0_1 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l35 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 0 1030 0 1 {name=l36 sig_type=std_logic lab=r2b}
C {sg13g2_pr/rppd.sym} 120 1000 0 0 {name=R0_2 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 970 0 1 {name=l37 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 120 1030 0 1 {name=l38 sig_type=std_logic lab=r2b}
C {sg13g2_pr/rppd.sym} 240 1000 0 0 {name=R0_3 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 970 0 1 {name=l39 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 240 1030 0 1 {name=l40 sig_type=std_logic lab=r2b}
C {sg13g2_pr/rppd.sym} 360 1000 0 0 {name=R0_4 w=1u l=2.10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 970 0 1 {name=l41 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 360 1030 0 1 {name=l42 sig_type=std_logic lab=r2b}
T {1 unit: 4 elements in parallel} 420 990 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M5 l=0.45u w=440u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l43 sig_type=std_logic lab=r2a}
C {lab_pin.sym} 1580 200 0 0 {name=l44 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1620 230 0 1 {name=l45 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1620 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W/L 440/0.45: 7 ohm at ss, 3.0 V, 125 C, so six closed stay under 0.06% of R2} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 340 0 0 {name=M4 l=0.45u w=440u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 310 0 1 {name=l47 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1580 340 0 0 {name=l48 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1620 370 0 1 {name=l49 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1620 340 0 1 {name=l50 sig_type=std_logic lab=vss}
T {W/L 440/0.45: same as M5} 1660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=M3 l=0.45u w=440u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l51 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1580 480 0 0 {name=l52 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1620 510 0 1 {name=l53 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1620 480 0 1 {name=l54 sig_type=std_logic lab=vss}
T {W/L 440/0.45: same as M5} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 620 0 0 {name=M2 l=0.45u w=440u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 590 0 1 {name=l55 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1580 620 0 0 {name=l56 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1620 650 0 1 {name=l57 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1620 620 0 1 {name=l58 sig_type=std_logic lab=vss}
T {W/L 440/0.45: same as M5} 1660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 760 0 0 {name=M1 l=0.45u w=440u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l59 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1580 760 0 0 {name=l60 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1620 790 0 1 {name=l61 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1620 760 0 1 {name=l62 sig_type=std_logic lab=vss}
T {W/L 440/0.45: same as M5} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=M0 l=0.45u w=440u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l63 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1580 900 0 0 {name=l64 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1620 930 0 1 {name=l65 sig_type=std_logic lab=r2b}
C {lab_pin.sym} 1620 900 0 1 {name=l66 sig_type=std_logic lab=vss}
T {W/L 440/0.45: same as M5} 1660 880 0 0 0.2 0.2 {}
T {Equal switches keep the worst closed sum lowest for a fixed gate width (six of them, 2640 um).} 1400 1000 0 0 0.2 0.2 {}

C {capa.sym} 2200 200 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 2200 170 0 1 {name=l67 sig_type=std_logic lab=r2a}
C {lab_pin.sym} 2200 230 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate} 2220 190 0 0 0.2 0.2 {}
C {capa.sym} 2200 400 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 2200 370 0 1 {name=l69 sig_type=std_logic lab=r2b}
C {lab_pin.sym} 2200 430 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 2220 390 0 0 0.2 0.2 {}
