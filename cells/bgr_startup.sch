v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Start-up kicker} -400 -420 0 0 0.4 0.4 {}
T {MS and its cascode MCS copy one leg of the core mirror, and MNS sinks half of what MS alone would carry at vg, through MR and MND, so both currents follow vg together. While the core runs s sits near vdd and k stays low.} -400 -360 0 0 0.2 0.2 {}
T {A dead core leaves vg at vdd. The weak leg MW1 and MW2 then keeps MND on, s falls and k pulls vg and vcp down until the cascoded leg outruns the sink. A core whose cascode gate vcp is still near vdd also keeps s low, because MCS then starves the sensed leg. In power-down MNP holds s low, k is held low by pd and the cell draws only leakage.} -400 -330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=vcp}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=pd}
C {opin.sym} -400 -80 0 0 {name=p6 lab=pd_b}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=o1}
C {iopin.sym} -400 0 0 0 {name=p8 lab=nb}

T {pd inverter} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 1/0.5: drives pd_b across the core} 50 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W/L 1/0.5: as MIP} 50 180 0 0 0.2 0.2 {}

T {Current sense} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MS l=6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=sc}
C {lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 24/6: one unit of the core mirror, a copy of I_PTAT once MCS conducts} 750 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MNP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 680 200 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W/L 1/0.5: presets s low in power-down, off while enabled} 750 180 0 0 0.2 0.2 {}

T {Sink from I_PTAT} 1400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MR l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l18 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 30 0 1 {name=l19 sig_type=std_logic lab=r}
C {lab_pin.sym} 1420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 6/6: a quarter of MS at the same length, so the sink follows the sensed current} 1450 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MND l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l21 sig_type=std_logic lab=r}
C {lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=r}
C {lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W/L 2/8: mirror input, long so that VGS stays well above threshold at 1 uA} 1450 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNS l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} 1380 400 0 0 {name=l26 sig_type=std_logic lab=r}
C {lab_pin.sym} 1420 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W/L 4/8 as two fingers of MND: sinks half of the uncascoded unit current from s} 1450 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MW1 l=50u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 630 0 1 {name=l31 sig_type=std_logic lab=w}
C {lab_pin.sym} 1420 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {W/L 0.15/50, two in series: 0.1 uA to 0.35 uA into MND, so a dead core still pulls s low} 1450 580 0 0 0.2 0.2 {}
T {Two devices because L stays at 50 um or below and one alone gave 0.6 uA at ff and -40 C.} 1450 610 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MW2 l=50u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l33 sig_type=std_logic lab=w}
C {lab_pin.sym} 1380 800 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 830 0 1 {name=l35 sig_type=std_logic lab=r}
C {lab_pin.sym} 1420 800 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W/L 0.15/50: as MW1} 1450 780 0 0 0.2 0.2 {}

T {NOR of s and pd} 2100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MK1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l38 sig_type=std_logic lab=s}
C {lab_pin.sym} 2120 30 0 1 {name=l39 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2120 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W/L 1/0.5: series pull-up, only gate loads on k} 2150 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MK2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l41 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2080 200 0 0 {name=l42 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 230 0 1 {name=l43 sig_type=std_logic lab=k}
C {lab_pin.sym} 2120 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {W/L 1/0.5: as MK1} 2150 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MK3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l45 sig_type=std_logic lab=k}
C {lab_pin.sym} 2780 0 0 0 {name=l46 sig_type=std_logic lab=s}
C {lab_pin.sym} 2820 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W/L 1/0.5: parallel pull-down} 2850 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MK4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l49 sig_type=std_logic lab=k}
C {lab_pin.sym} 2780 200 0 0 {name=l50 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2820 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W/L 1/0.5: as MK3} 2850 180 0 0 0.2 0.2 {}

T {Kickers} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1140 0 0 {name=MKG l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l53 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 1140 0 0 {name=l54 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 1170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W/L 0.5/10: about 15 uA, so vg falls by a few V/us and the sense releases it near its threshold} 50 1120 0 0 0.2 0.2 {}
T {A 1/1 device (260 uA) overdrove vg and the Miller capacitor, and the loop kept collapsing and re-kicking at -40 C.} 50 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 1140 0 0 {name=MKC l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l57 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 680 1140 0 0 {name=l58 sig_type=std_logic lab=k}
C {lab_pin.sym} 720 1170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W/L 0.5/10: as MKG, opens the cascodes together with the mirror} 750 1120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1140 0 0 {name=MKO l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1110 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1140 0 0 {name=l68 sig_type=std_logic lab=s}
C {lab_pin.sym} 1420 1170 0 1 {name=l69 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 1140 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {W/L 1/2: holds the op-amp's o1 at vdd while s is low, so its second stage cannot hold vg up against the kick. Without it a dead core with k on was a DC solution. While the core runs s sits up to 0.12 V below vdd, and the length keeps the leakage into o1 from moving VREF at 125 C.} 1450 1120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1340 0 0 {name=MKN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1340 0 0 {name=l76 sig_type=std_logic lab=k}
C {lab_pin.sym} 2120 1370 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 1340 0 1 {name=l78 sig_type=std_logic lab=vss}
T {W/L 2/1: a follower from k that charges the op-amp's sink gate nb during the kick. From MPNB alone nb took about 1 us, the first stage could not hold o1, and vg fell 0.6 V below its running value, so VREF overshot to 2.8 V.} 2150 1320 0 0 0.2 0.2 {}

C {capa.sym} 1400 1140 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1400 1110 0 1 {name=l61 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1400 1170 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 1450 1120 0 0 0.2 0.2 {}

C {capa.sym} 1800 1140 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1800 1110 0 1 {name=l63 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1800 1170 0 1 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 1850 1120 0 0 0.2 0.2 {}

C {capa.sym} 2200 1140 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 2200 1110 0 1 {name=l65 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2200 1170 0 1 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate} 2250 1120 0 0 0.2 0.2 {}

T {Sense cascode} 700 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1540 0 0 {name=MCS l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l71 sig_type=std_logic lab=sc}
C {lab_pin.sym} 680 1540 0 0 {name=l72 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 720 1570 0 1 {name=l73 sig_type=std_logic lab=s}
C {lab_pin.sym} 720 1540 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {W/L 8/1 as MC1: the sensed leg sees the core's cascode bias, so the kick holds until the cascodes conduct} 750 1520 0 0 0.2 0.2 {}
T {With an uncascoded sense the kick ended as soon as vg fell below vdd by a threshold. From a dead core with the Miller capacitor charged, vcp then stayed near vdd and the core crawled for 12 us.} 750 1550 0 0 0.2 0.2 {}
