v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Hot-end injector} -400 -420 0 0 0.4 0.4 {}
T {Below the knee R3 takes all of the mirrored current and Qa is off. Above it Qa takes the excess, and Qb, Pd and Pm return it into x as Ia.} -400 -360 0 0 0.2 0.2 {}
T {With comp_off high the cell keeps running and Ia is steered to vss instead of x, so no node is left floating.} -400 -330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vg}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=vcp}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=x}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=comp_off}
C {ipin.sym} -400 -40 0 0 {name=p7 lab=comp_off_b}

T {PTAT mirror} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 1/8: k_a about 1/32 of the 8/2 unit, 0.16 uA at 27 C} 50 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=P2c l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=n}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 1/1: cascode on vcp, holds the drain of P2 near the unit's} 50 180 0 0 0.2 0.2 {}

T {Knee against VBE} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R3 w=0.5u l=5400u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=n}
C {lab_pin.sym} 700 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {0.5u x 5400u: tuned with R4 for three zeros at tt} 750 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 720 170 0 1 {name=l11 sig_type=std_logic lab=n}
C {lab_pin.sym} 680 200 0 0 {name=l12 sig_type=std_logic lab=n}
C {lab_pin.sym} 720 230 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Nx=1: diode, takes the excess over V(n)/R3} 750 180 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1420 170 0 1 {name=l15 sig_type=std_logic lab=cq}
C {lab_pin.sym} 1380 200 0 0 {name=l16 sig_type=std_logic lab=n}
C {lab_pin.sym} 1420 230 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Nx=1: copies the current of Qa 1:1} 1450 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=Nc l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l40 sig_type=std_logic lab=d}
C {lab_pin.sym} 1380 400 0 0 {name=l41 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 430 0 1 {name=l42 sig_type=std_logic lab=cq}
C {lab_pin.sym} 1420 400 0 1 {name=l43 sig_type=std_logic lab=vss}
T {W/L 2/1 cascode on vcp: keeps VCE of Qb near 1.2 V, under the card's vce_max of 1.6 V, so avalanche does not inflate Ia} 1450 380 0 0 0.2 0.2 {}

T {Ia mirror} 2100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=Pd l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l24 sig_type=std_logic lab=d}
C {lab_pin.sym} 2120 30 0 1 {name=l25 sig_type=std_logic lab=d}
C {lab_pin.sym} 2120 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {W/L 3/4: diode of the Ia mirror, 3:2 to Pm so Ia is two thirds of the excess} 2150 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=Pm l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l28 sig_type=std_logic lab=d}
C {lab_pin.sym} 2120 230 0 1 {name=l29 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2120 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {W/L 2/4: two thirds of Pd, sources Ia} 2150 180 0 0 0.2 0.2 {}

T {Ia steering} 2800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=Non l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l60 sig_type=std_logic lab=x}
C {lab_pin.sym} 2780 0 0 0 {name=l61 sig_type=std_logic lab=comp_off_b}
C {lab_pin.sym} 2820 30 0 1 {name=l62 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2820 0 0 1 {name=l63 sig_type=std_logic lab=vss}
T {W/L 1/1: passes Ia into x, over 2 V of gate drive} 2850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=Ndump l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l64 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2780 200 0 0 {name=l65 sig_type=std_logic lab=comp_off}
C {lab_pin.sym} 2820 230 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l67 sig_type=std_logic lab=vss}
T {W/L 1/1: takes Ia to vss with comp_off high} 2850 180 0 0 0.2 0.2 {}

C {capa.sym} 0 440 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 0 410 0 1 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 470 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate} 50 420 0 0 0.2 0.2 {}

C {capa.sym} 400 440 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 400 410 0 1 {name=l33 sig_type=std_logic lab=comp_off}
C {lab_pin.sym} 400 470 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate} 450 420 0 0 0.2 0.2 {}
