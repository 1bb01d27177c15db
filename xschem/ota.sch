v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Two-stage Miller OTA with resistive CMFB} -2100 -1480 0 0 0.4 0.4 {}
T {M20 and M16 are narrower than the unit mirror because they run at about 0.15 V more Vds than M19.
This keeps the CMFB pair near balance, so the output common mode sits within a few mV of vcm.
vcm also biases the output cascodes and M21, which is why it must stay a clean 0.75 V.
The bias cell drives vcm through 75 k, so C13 holds it against the output CM that the cascode gates couple in.
Every device is built of fingers of 5 um or less, as the current per width of the kit moves with finger width.} -2100 -1420 0 0 0.25 0.25 {}
N -2100 -1120 -1650 -1120 {lab=vdd}
N -1650 -1120 -900 -1120 {lab=vdd}
N -900 -1120 -450 -1120 {lab=vdd}
N -450 -1120 -200 -1120 {lab=vdd}
N -200 -1120 200 -1120 {lab=vdd}
N 200 -1120 450 -1120 {lab=vdd}
N 450 -1120 900 -1120 {lab=vdd}
N 900 -1120 1800 -1120 {lab=vdd}
N 1800 -1120 2100 -1120 {lab=vdd}
N -2100 -380 -1900 -380 {lab=vss}
N -1900 -380 -1650 -380 {lab=vss}
N -1650 -380 -900 -380 {lab=vss}
N -900 -380 0 -380 {lab=vss}
N 0 -380 900 -380 {lab=vss}
N 900 -380 1950 -380 {lab=vss}
N -1900 -500 -1900 -470 {lab=vss}
N -1900 -470 -1900 -380 {lab=vss}
N -1900 -530 -1900 -560 {lab=ib}
N -1940 -500 -1940 -560 {lab=ib}
N -2100 -560 -1940 -560 {lab=ib}
N -1940 -560 -1900 -560 {lab=ib}
N -1900 -560 -1690 -560 {lab=ib}
N -1690 -560 -1690 -500 {lab=ib}
N -1650 -500 -1650 -470 {lab=vss}
N -1650 -470 -1650 -380 {lab=vss}
N -1650 -530 -1650 -570 {lab=pmirror}
N -1650 -570 -1650 -610 {lab=pmirror}
N -2100 -640 -1690 -640 {lab=vcm}
N -1650 -670 -1650 -900 {lab=pbias}
N -1650 -900 -1650 -940 {lab=pbias}
N -1650 -940 -1650 -970 {lab=pbias}
N -1650 -1000 -1650 -1030 {lab=vdd}
N -1650 -1030 -1650 -1120 {lab=vdd}
N -1690 -1000 -1690 -940 {lab=pbias}
N -1690 -940 -1650 -940 {lab=pbias}
N -200 -970 -200 -880 {lab=firstn}
N -450 -1000 -450 -1030 {lab=vdd}
N -450 -1030 -450 -1120 {lab=vdd}
N -450 -970 -450 -880 {lab=firstn}
N -200 -790 -200 -880 {lab=firstn}
N -90 -760 -160 -760 {lab=inp}
N -200 -730 -200 -640 {lab=tail}
N -200 -640 0 -640 {lab=tail}
N -200 -880 -450 -880 {lab=firstn}
N -450 -880 -680 -880 {lab=firstn}
N -680 -880 -800 -880 {lab=firstn}
N -900 -1000 -900 -1030 {lab=vdd}
N -900 -1030 -900 -1120 {lab=vdd}
N -860 -1000 -800 -1000 {lab=firstn}
N -800 -1000 -800 -880 {lab=firstn}
N -900 -970 -900 -720 {lab=outp}
N -800 -820 -800 -800 {lab=millerp}
N -800 -800 -800 -780 {lab=millerp}
N -800 -720 -900 -720 {lab=outp}
N -900 -650 -900 -720 {lab=outp}
N -860 -620 -820 -620 {lab=vcm}
N -900 -590 -900 -570 {lab=sinkp}
N -900 -570 -900 -530 {lab=sinkp}
N -900 -500 -900 -470 {lab=vss}
N -900 -470 -900 -380 {lab=vss}
N -900 -720 -1140 -720 {lab=outp}
N -1140 -720 -1300 -720 {lab=outp}
N -1300 -720 -1440 -720 {lab=outp}
N -1140 -660 -1300 -660 {lab=sense}
N 200 -970 200 -880 {lab=firstp}
N 450 -1000 450 -1030 {lab=vdd}
N 450 -1030 450 -1120 {lab=vdd}
N 450 -970 450 -880 {lab=firstp}
N 200 -790 200 -880 {lab=firstp}
N 90 -760 160 -760 {lab=inn}
N 200 -730 200 -640 {lab=tail}
N 200 -640 0 -640 {lab=tail}
N 200 -880 450 -880 {lab=firstp}
N 450 -880 680 -880 {lab=firstp}
N 680 -880 800 -880 {lab=firstp}
N 900 -1000 900 -1030 {lab=vdd}
N 900 -1030 900 -1120 {lab=vdd}
N 860 -1000 800 -1000 {lab=firstp}
N 800 -1000 800 -880 {lab=firstp}
N 900 -970 900 -720 {lab=outn}
N 800 -820 800 -800 {lab=millern}
N 800 -800 800 -780 {lab=millern}
N 800 -720 900 -720 {lab=outn}
N 900 -650 900 -720 {lab=outn}
N 860 -620 820 -620 {lab=vcm}
N 900 -590 900 -570 {lab=sinkn}
N 900 -570 900 -530 {lab=sinkn}
N 900 -500 900 -470 {lab=vss}
N 900 -470 900 -380 {lab=vss}
N 900 -720 1140 -720 {lab=outn}
N 1140 -720 1300 -720 {lab=outn}
N 1300 -720 1440 -720 {lab=outn}
N 1140 -660 1300 -660 {lab=sense}
N 0 -500 0 -470 {lab=vss}
N 0 -530 0 -640 {lab=tail}
N 0 -470 0 -380 {lab=vss}
N 1760 -1000 1760 -940 {lab=cmfb}
N 1760 -940 1800 -940 {lab=cmfb}
N 1800 -970 1800 -940 {lab=cmfb}
N 1800 -940 1800 -790 {lab=cmfb}
N 1760 -760 1720 -760 {lab=sense}
N 1800 -730 1800 -640 {lab=cmtail}
N 1800 -640 1950 -640 {lab=cmtail}
N 2140 -1000 2140 -940 {lab=cmref}
N 2140 -940 2100 -940 {lab=cmref}
N 2100 -970 2100 -940 {lab=cmref}
N 2100 -940 2100 -790 {lab=cmref}
N 2140 -760 2180 -760 {lab=vcm}
N 2100 -730 2100 -640 {lab=cmtail}
N 2100 -640 1950 -640 {lab=cmtail}
N 1950 -500 1950 -470 {lab=vss}
N 1950 -530 1950 -640 {lab=cmtail}
N 1950 -470 1950 -380 {lab=vss}
N -1900 -190 -1900 -160 {lab=vss}
N -1680 -190 -1680 -160 {lab=vss}
N -1460 -190 -1460 -160 {lab=vss}
N -1240 -190 -1240 -160 {lab=vss}
N -1020 -190 -1020 -160 {lab=vss}
N -800 -190 -800 -160 {lab=vss}
N -580 -190 -580 -160 {lab=vss}
N -360 -190 -360 -160 {lab=vss}
N -1900 -160 -1680 -160 {lab=vss}
N -1680 -160 -1460 -160 {lab=vss}
N -1460 -160 -1240 -160 {lab=vss}
N -1240 -160 -1020 -160 {lab=vss}
N -1020 -160 -800 -160 {lab=vss}
N -800 -160 -580 -160 {lab=vss}
N -580 -160 -360 -160 {lab=vss}
C {iopin.sym} -2100 -1120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2100 -380 0 1 {name=p2 lab=vss}
C {ipin.sym} -90 -760 0 1 {name=p3 lab=inp}
C {ipin.sym} 90 -760 0 0 {name=p4 lab=inn}
C {opin.sym} -1440 -720 0 1 {name=p5 lab=outp}
C {opin.sym} 1440 -720 0 0 {name=p6 lab=outn}
C {ipin.sym} -2100 -640 0 0 {name=p7 lab=vcm}
C {ipin.sym} -2100 -560 0 0 {name=p8 lab=ib}
T {Bias} -1950 -1200 0 0 0.3 0.3 {}
T {Second stage} -1100 -1200 0 0 0.3 0.3 {}
T {First stage} -90 -1200 0 0 0.3 0.3 {}
T {Second stage} 650 -1200 0 0 0.3 0.3 {}
T {CMFB amplifier} 1800 -1200 0 0 0.3 0.3 {}
T {CM sense} -1330 -800 0 0 0.3 0.3 {}
T {CM sense} 1110 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 -500 0 0 {name=M19 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror unit, 10 uA from ib
2 um L for mirror accuracy} -1889 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1670 -500 0 0 {name=M20 l=2u w=18.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1650 -570 0 1 {name=l1 lab=pmirror}
T {pbias branch, 10 uA
narrowed for its higher Vds} -1639 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1670 -640 0 0 {name=M21 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1650 -640 0 0 {name=l2 lab=vss}
T {cascode on vcm, 0.34 V of Vgs
holds M20 at 0.41 V} -1639 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1670 -1000 0 0 {name=M22 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1650 -900 0 1 {name=l3 lab=pbias}
T {pbias diode, 10 uA
same size as M3, M4: 1:1} -1639 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -1000 0 1 {name=M5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -1000 0 1 {name=l4 lab=cmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} -430 -1000 0 1 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -410 -1000 0 1 {name=l5 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -760 0 1 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -760 0 1 {name=l6 lab=vss}
C {lab_wire.sym} -680 -880 0 0 {name=l7 lab=firstn}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -1000 0 1 {name=M7 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -800 -850 0 0 {name=R1 w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -800 0 0 {name=l8 lab=millerp}
C {sg13g2_pr/cap_cmim.sym} -800 -750 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -620 0 1 {name=M9 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -620 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} -900 -620 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -900 -570 0 1 {name=l11 lab=sinkp}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -500 0 1 {name=M11 l=2u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -860 -500 0 1 {name=l12 lab=ib}
C {sg13g2_pr/rhigh.sym} -1140 -690 0 0 {name=R3 w=0.5u l=94u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1300 -690 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -1300 -660 0 0 {name=l13 lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -1000 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -1000 0 0 {name=l14 lab=cmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -1000 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 410 -1000 0 0 {name=l15 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -760 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -760 0 0 {name=l16 lab=vss}
C {lab_wire.sym} 680 -880 0 0 {name=l17 lab=firstp}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1000 0 0 {name=M8 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 -850 0 1 {name=R2 w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -800 0 1 {name=l18 lab=millern}
C {sg13g2_pr/cap_cmim.sym} 800 -750 0 1 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -620 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -620 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 900 -620 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 900 -570 0 0 {name=l21 lab=sinkn}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -500 0 0 {name=M12 l=2u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -500 0 0 {name=l22 lab=ib}
C {sg13g2_pr/rhigh.sym} 1140 -690 0 1 {name=R4 w=0.5u l=94u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1300 -690 0 1 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -660 0 1 {name=l23 lab=sense}
T {M5, M6: CMFB loads, 10 uA each
twice M17; 0.5 um L keeps
the gate load on cmfb small} -211 -955 0 1 0.2 0.2 {}
T {M3, M4: fixed loads, 10 uA each
half the pair current
copies of M22} -461 -955 0 1 0.2 0.2 {}
T {M1, M2: input pair, 20 uA each
1 um L, weak inversion
gm 0.37 mS} -211 -715 0 1 0.2 0.2 {}
T {M7, M8: 76 uA, gm 1.0 mS
W/L sets firstn at 0.73 V} -911 -955 0 1 0.2 0.2 {}
T {R1, R2: 3.2 k, above 1/gm of M7
(1.0 k), so the Miller zero
is in the left half plane} -690 -800 0 0 0.2 0.2 {}
T {C1, C2: 0.39 pF, 16 um a side
for 63 deg at ff_cold with
the gm-C load} -690 -750 0 0 0.2 0.2 {}
T {M9, M10: cascodes on vcm
for output resistance; W/L
leaves 0.38 V on M11} -911 -575 0 1 0.2 0.2 {}
T {M11, M12: 7 units of M19
70 uA, 76 uA at their Vds} -911 -455 0 1 0.2 0.2 {}
T {R3, R4: 305 k, over four times
the output resistance; rhigh puts 5 fF
on sense from each, rppd 28 fF} -1290 -620 0 0 0.2 0.2 {}
T {C3, C4: 55 fF, bypass R3, R4
and M14's gate above 10 MHz
for CM loop phase margin} -1290 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -500 0 0 {name=M13 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -500 0 0 {name=l24 lab=ib}
C {lab_wire.sym} 0 -640 0 0 {name=l25 lab=tail}
T {tail, 4 units of M19: 40 uA} 11 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -1000 0 0 {name=M17 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -940 0 0 {name=l26 lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -760 0 0 {name=M14 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -760 0 0 {name=l27 lab=sense}
C {lab_pin.sym} 1800 -760 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -1000 0 1 {name=M18 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -940 0 1 {name=l29 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -760 0 1 {name=M15 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -760 0 1 {name=l30 lab=vcm}
C {lab_pin.sym} 2100 -760 0 1 {name=l31 lab=vss}
T {M17, M18: diodes, 5 uA
M17 drives M5, M6 at 1:2} 1811 -915 0 0 0.2 0.2 {}
T {M14, M15: CMFB pair, 5 uA each
weak inversion; 10 um2 holds x1's CM
offset to a few mV over mismatch} 1811 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 -500 0 0 {name=M16 l=2u w=19u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1910 -500 0 0 {name=l32 lab=ib}
C {lab_wire.sym} 1950 -640 0 0 {name=l33 lab=cmtail}
T {CMFB tail, 10 uA
narrowed for its higher Vds} 1961 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2000 -850 0 0 {name=C13 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -2000 -880 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} -2000 -820 0 0 {name=l44 lab=vss}
T {C13: 1 pF on vcm, 26 um a side
leaves 4% of the output CM on
M15 at 30 MHz, 25% without it} -1985 -900 0 0 0.2 0.2 {}
T {Wire loads} -1950 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -1900 -220 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1900 -250 0 0 {name=l34 lab=tail}
C {sg13g2_pr/cap_cpara.sym} -1680 -220 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1680 -250 0 0 {name=l35 lab=firstp}
C {sg13g2_pr/cap_cpara.sym} -1460 -220 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1460 -250 0 0 {name=l36 lab=firstn}
C {sg13g2_pr/cap_cpara.sym} -1240 -220 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -1240 -250 0 0 {name=l37 lab=outp}
C {sg13g2_pr/cap_cpara.sym} -1020 -220 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -1020 -250 0 0 {name=l38 lab=outn}
C {sg13g2_pr/cap_cpara.sym} -800 -220 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -800 -250 0 0 {name=l39 lab=ib}
C {sg13g2_pr/cap_cpara.sym} -580 -220 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -580 -250 0 0 {name=l40 lab=cmfb}
C {sg13g2_pr/cap_cpara.sym} -360 -220 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -360 -250 0 0 {name=l41 lab=sense}
C {lab_pin.sym} -1900 -160 0 0 {name=l42 lab=vss}
T {lumped wire capacitance of each net} -240 -230 0 0 0.2 0.2 {}
N -200 -1120 -200 -1105 {lab=vdd}
N -200 -1045 -200 -1030 {lab=src_r5}
C {sg13g2_pr/rppd.sym} -200 -1075 0 0 {name=R5 w=1e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -1000 0 0 {name=l60 lab=vdd}
N 200 -1120 200 -1105 {lab=vdd}
N 200 -1045 200 -1030 {lab=src_r6}
C {sg13g2_pr/rppd.sym} 200 -1075 0 0 {name=R6 w=1e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1000 0 1 {name=l61 lab=vdd}
N 1800 -1120 1800 -1105 {lab=vdd}
N 1800 -1045 1800 -1030 {lab=src_r7}
C {sg13g2_pr/rppd.sym} 1800 -1075 0 0 {name=R7 w=1e-6 l=38.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -1000 0 1 {name=l62 lab=vdd}
N 2100 -1120 2100 -1105 {lab=vdd}
N 2100 -1045 2100 -1030 {lab=src_r8}
C {sg13g2_pr/rppd.sym} 2100 -1075 0 0 {name=R8 w=1e-6 l=38.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -1000 0 0 {name=l63 lab=vdd}
T {R5, R6: 5 k, 50 mV, cut M5 and M6
from 27% of the input noise to 5%} -440 -1110 0 0 0.2 0.2 {}
T {R7, R8: 10 k, the same drop at half
the current; 20 k lowers the cmfb pole
to 44 deg of CM margin at ss_hot} 1840 -1110 0 0 0.2 0.2 {}
