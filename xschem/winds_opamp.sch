v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {winds_opamp: two-stage Miller op-amp, constant-gm bias with 4-bit trim} -1400 -760 0 0 0.5 0.5 {}
T {Constant-gm bias, M12 to M15 a cascoded PMOS mirror, (W/L)16 = 4 (W/L)17} -1400 -700 0 0 0.3 0.3 {}
T {Start-up: MS3 pulls x up, MS1 injects from p2 into nb, MS2 turns it off} -1400 -670 0 0 0.3 0.3 {}
T {Trim: R(code) = R0 + code RLSB, R0 = R1 to R8, bit k inserts 2^k segments, TRIMk high turns its switch off} -1400 1000 0 0 0.3 0.3 {}
T {Cc: eight 10 um by 10 um cap_cmim units, top plate on cz, bottom plate on OUT} 600 700 0 0 0.3 0.3 {}
T {Replica: M9 sinks I7/36, M10 copies M6 at 1/36, M11 sets the gate of M8} 200 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1250 -600 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1250 -570 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -1100 -600 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -950 -600 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} -950 -570 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -800 -600 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -800 -570 0 0 {name=p9 lab=TRIM3}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -400 0 0 {name=M12 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -920 -400 0 0 {name=l2 lab=p1}
C {devices/lab_pin.sym} -880 -370 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} -880 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -400 0 0 {name=M13 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -430 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -720 -400 0 0 {name=l6 lab=p1}
C {devices/lab_pin.sym} -680 -370 0 1 {name=l7 lab=p3}
C {devices/lab_pin.sym} -680 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -250 0 0 {name=M14 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -280 0 1 {name=l9 lab=p1}
C {devices/lab_pin.sym} -920 -250 0 0 {name=l10 lab=p2}
C {devices/lab_pin.sym} -880 -220 0 1 {name=l11 lab=p2}
C {devices/lab_pin.sym} -880 -250 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -250 0 0 {name=M15 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -280 0 1 {name=l13 lab=p3}
C {devices/lab_pin.sym} -720 -250 0 0 {name=l14 lab=p2}
C {devices/lab_pin.sym} -680 -220 0 1 {name=l15 lab=nb}
C {devices/lab_pin.sym} -680 -250 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -400 0 0 {name=MS3 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -1120 -400 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -1080 -370 0 1 {name=l19 lab=x}
C {devices/lab_pin.sym} -1080 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=M3 l=1.2u w=34.1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l23 lab=n1}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -400 0 0 {name=M4 l=1.2u w=34.1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l27 lab=n2}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M6 l=0.5u w=197.52u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l30 lab=n2}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M10 l=0.5u w=16.46u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l34 lab=g10}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l35 lab=g10}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=M11 l=0.5u w=16.46u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l37 lab=g10}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l38 lab=g11}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l39 lab=g11}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=M8 l=0.5u w=24.69u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l41 lab=n2}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l42 lab=g11}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l43 lab=cz}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MIP0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l46 lab=TRIM0}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l47 lab=g0}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MIP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l50 lab=TRIM1}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l51 lab=g1}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MIP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l54 lab=TRIM2}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l55 lab=g2}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MIP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l58 lab=TRIM3}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l59 lab=g3}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 0 0 0 {name=M16 l=0.5u w=57u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -30 0 1 {name=l61 lab=p2}
C {devices/lab_pin.sym} -920 0 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} -880 30 0 1 {name=l63 lab=ra}
C {devices/lab_pin.sym} -880 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 0 0 0 {name=M17 l=0.5u w=14.25u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -30 0 1 {name=l65 lab=nb}
C {devices/lab_pin.sym} -720 0 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} -680 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} -680 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 0 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1280 -30 0 1 {name=l69 lab=p2}
C {devices/lab_pin.sym} -1320 0 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} -1280 30 0 1 {name=l71 lab=nb}
C {devices/lab_pin.sym} -1280 0 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 0 0 0 {name=MS2 l=0.5u w=19u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 -30 0 1 {name=l73 lab=x}
C {devices/lab_pin.sym} -1120 0 0 0 {name=l74 lab=nb}
C {devices/lab_pin.sym} -1080 30 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -1080 0 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=2.2u w=27.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l77 lab=n1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l78 lab=INN}
C {devices/lab_pin.sym} -280 30 0 1 {name=l79 lab=tail}
C {devices/lab_pin.sym} -280 0 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=M2 l=2.2u w=27.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l81 lab=n2}
C {devices/lab_pin.sym} -120 0 0 0 {name=l82 lab=INP}
C {devices/lab_pin.sym} -80 30 0 1 {name=l83 lab=tail}
C {devices/lab_pin.sym} -80 0 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=M5 l=0.5u w=28.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 1 {name=l85 lab=tail}
C {devices/lab_pin.sym} -220 200 0 0 {name=l86 lab=nb}
C {devices/lab_pin.sym} -180 230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} -180 200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M7 l=0.5u w=114u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l89 lab=OUT}
C {devices/lab_pin.sym} 80 0 0 0 {name=l90 lab=nb}
C {devices/lab_pin.sym} 120 30 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M9 l=0.5u w=9.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l93 lab=g11}
C {devices/lab_pin.sym} 280 0 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MIN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l97 lab=g0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l98 lab=TRIM0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l101 lab=g1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l102 lab=TRIM1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l105 lab=g2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l106 lab=TRIM2}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MIN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l109 lab=g3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l110 lab=TRIM3}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MT0 l=0.45u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l113 lab=t8}
C {devices/lab_pin.sym} 880 200 0 0 {name=l114 lab=g0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l115 lab=t9}
C {devices/lab_pin.sym} 920 200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MT1 l=0.45u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l117 lab=t9}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l118 lab=g1}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l119 lab=t11}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MT2 l=0.45u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l121 lab=t11}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l122 lab=g2}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l123 lab=t15}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MT3 l=0.45u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l125 lab=t15}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l126 lab=g3}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l129 lab=cz}
C {devices/lab_pin.sym} 700 630 0 1 {name=l130 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l131 lab=cz}
C {devices/lab_pin.sym} 800 630 0 1 {name=l132 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CC3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l133 lab=cz}
C {devices/lab_pin.sym} 900 630 0 1 {name=l134 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CC4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l135 lab=cz}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l136 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1100 600 0 0 {name=CC5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l137 lab=cz}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l138 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CC6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l139 lab=cz}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l140 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CC7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l141 lab=cz}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l142 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CC8 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l143 lab=cz}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l144 lab=OUT}
C {sg13g2_pr/rppd.sym} -1300 900 0 0 {name=R1 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1300 870 0 1 {name=l145 lab=ra}
C {devices/lab_pin.sym} -1300 930 0 1 {name=l146 lab=r1}
C {sg13g2_pr/rppd.sym} -1200 900 0 0 {name=R2 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1200 870 0 1 {name=l147 lab=r1}
C {devices/lab_pin.sym} -1200 930 0 1 {name=l148 lab=r2}
C {sg13g2_pr/rppd.sym} -1100 900 0 0 {name=R3 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1100 870 0 1 {name=l149 lab=r2}
C {devices/lab_pin.sym} -1100 930 0 1 {name=l150 lab=r3}
C {sg13g2_pr/rppd.sym} -1000 900 0 0 {name=R4 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1000 870 0 1 {name=l151 lab=r3}
C {devices/lab_pin.sym} -1000 930 0 1 {name=l152 lab=r4}
C {sg13g2_pr/rppd.sym} -900 900 0 0 {name=R5 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -900 870 0 1 {name=l153 lab=r4}
C {devices/lab_pin.sym} -900 930 0 1 {name=l154 lab=r5}
C {sg13g2_pr/rppd.sym} -800 900 0 0 {name=R6 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 870 0 1 {name=l155 lab=r5}
C {devices/lab_pin.sym} -800 930 0 1 {name=l156 lab=r6}
C {sg13g2_pr/rppd.sym} -700 900 0 0 {name=R7 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 870 0 1 {name=l157 lab=r6}
C {devices/lab_pin.sym} -700 930 0 1 {name=l158 lab=r7}
C {sg13g2_pr/rppd.sym} -600 900 0 0 {name=R8 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 870 0 1 {name=l159 lab=r7}
C {devices/lab_pin.sym} -600 930 0 1 {name=l160 lab=t8}
C {sg13g2_pr/rppd.sym} -500 900 0 0 {name=R9 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 870 0 1 {name=l161 lab=t8}
C {devices/lab_pin.sym} -500 930 0 1 {name=l162 lab=t9}
C {sg13g2_pr/rppd.sym} -400 900 0 0 {name=R10 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 870 0 1 {name=l163 lab=t9}
C {devices/lab_pin.sym} -400 930 0 1 {name=l164 lab=r10}
C {sg13g2_pr/rppd.sym} -300 900 0 0 {name=R11 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 870 0 1 {name=l165 lab=r10}
C {devices/lab_pin.sym} -300 930 0 1 {name=l166 lab=t11}
C {sg13g2_pr/rppd.sym} -200 900 0 0 {name=R12 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 870 0 1 {name=l167 lab=t11}
C {devices/lab_pin.sym} -200 930 0 1 {name=l168 lab=r12}
C {sg13g2_pr/rppd.sym} -100 900 0 0 {name=R13 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 870 0 1 {name=l169 lab=r12}
C {devices/lab_pin.sym} -100 930 0 1 {name=l170 lab=r13}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R14 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l171 lab=r13}
C {devices/lab_pin.sym} 0 930 0 1 {name=l172 lab=r14}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=R15 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 870 0 1 {name=l173 lab=r14}
C {devices/lab_pin.sym} 100 930 0 1 {name=l174 lab=t15}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R16 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 870 0 1 {name=l175 lab=t15}
C {devices/lab_pin.sym} 200 930 0 1 {name=l176 lab=r16}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R17 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 870 0 1 {name=l177 lab=r16}
C {devices/lab_pin.sym} 300 930 0 1 {name=l178 lab=r17}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R18 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 870 0 1 {name=l179 lab=r17}
C {devices/lab_pin.sym} 400 930 0 1 {name=l180 lab=r18}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=R19 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 870 0 1 {name=l181 lab=r18}
C {devices/lab_pin.sym} 500 930 0 1 {name=l182 lab=r19}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R20 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 870 0 1 {name=l183 lab=r19}
C {devices/lab_pin.sym} 600 930 0 1 {name=l184 lab=r20}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=R21 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 870 0 1 {name=l185 lab=r20}
C {devices/lab_pin.sym} 700 930 0 1 {name=l186 lab=r21}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R22 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 870 0 1 {name=l187 lab=r21}
C {devices/lab_pin.sym} 800 930 0 1 {name=l188 lab=r22}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=R23 w=3u l=1.995u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 870 0 1 {name=l189 lab=r22}
C {devices/lab_pin.sym} 900 930 0 1 {name=l190 lab=VSS}
