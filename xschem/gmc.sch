v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc.sch  Folded gm-C integrator with CMFB} -1900 -1560 0 0 0.4 0.4 {}
T {R4 lets the testbench break the CMFB loop with its probe. It only carries the sensing current into M26 and M27.
R5, R6, C1 and C2 set the direct path of the loop, since the DAC2 current steps x2 by I2*Rz. Retune gm2 through R3 alone.} -1900 -1500 0 0 0.25 0.25 {}
N -1900 -1200 -1500 -1200 {lab=vdd}
N -1500 -1200 -1200 -1200 {lab=vdd}
N -1200 -1200 -450 -1200 {lab=vdd}
N -450 -1200 -200 -1200 {lab=vdd}
N -200 -1200 200 -1200 {lab=vdd}
N 200 -1200 450 -1200 {lab=vdd}
N 450 -1200 1170 -1200 {lab=vdd}
N 1170 -1200 1550 -1200 {lab=vdd}
N 1550 -1200 1930 -1200 {lab=vdd}
N -1900 -440 -1750 -440 {lab=vss}
N -1750 -440 -1500 -440 {lab=vss}
N -1500 -440 -1200 -440 {lab=vss}
N -1200 -440 -700 -440 {lab=vss}
N -700 -440 -450 -440 {lab=vss}
N -450 -440 -200 -440 {lab=vss}
N -200 -440 200 -440 {lab=vss}
N 200 -440 450 -440 {lab=vss}
N 450 -440 700 -440 {lab=vss}
N -1750 -560 -1750 -530 {lab=vss}
N -1750 -530 -1750 -440 {lab=vss}
N -1750 -590 -1750 -640 {lab=ib}
N -1790 -560 -1790 -640 {lab=ib}
N -1900 -640 -1790 -640 {lab=ib}
N -1790 -640 -1750 -640 {lab=ib}
N -1750 -640 -1540 -640 {lab=ib}
N -1540 -640 -1540 -560 {lab=ib}
N -1500 -1080 -1500 -1110 {lab=vdd}
N -1500 -1110 -1500 -1200 {lab=vdd}
N -1540 -1080 -1600 -1080 {lab=vbp}
N -1600 -1080 -1600 -915 {lab=vbp}
N -1600 -915 -1500 -915 {lab=vbp}
N -1500 -1050 -1500 -1020 {lab=ref_fold}
N -1500 -1020 -1500 -990 {lab=ref_fold}
N -1500 -930 -1500 -915 {lab=vbp}
N -1500 -915 -1500 -900 {lab=vbp}
N -1460 -960 -1420 -960 {lab=vbp_casc}
N -1420 -960 -1420 -820 {lab=vbp_casc}
N -1420 -820 -1500 -820 {lab=vbp_casc}
N -1500 -840 -1500 -820 {lab=vbp_casc}
N -1500 -820 -1500 -700 {lab=vbp_casc}
N -1500 -700 -1500 -590 {lab=vbp_casc}
N -1500 -560 -1500 -530 {lab=vss}
N -1500 -530 -1500 -440 {lab=vss}
N -1200 -1080 -1200 -1110 {lab=vdd}
N -1200 -1110 -1200 -1200 {lab=vdd}
N -1240 -1080 -1280 -1080 {lab=vbp}
N -1200 -1050 -1200 -960 {lab=vbn_casc}
N -1200 -960 -1200 -900 {lab=vbn_casc}
N -1200 -840 -1200 -700 {lab=vbn_ref}
N -1200 -700 -1200 -620 {lab=vbn_ref}
N -1200 -620 -1200 -590 {lab=vbn_ref}
N -1200 -560 -1200 -530 {lab=vss}
N -1200 -530 -1200 -440 {lab=vss}
N -1240 -560 -1240 -620 {lab=vbn_ref}
N -1240 -620 -1200 -620 {lab=vbn_ref}
N -200 -1080 -200 -1110 {lab=vdd}
N -200 -1110 -200 -1200 {lab=vdd}
N -200 -1050 -200 -960 {lab=foldn}
N -200 -850 -200 -960 {lab=foldn}
N -90 -820 -160 -820 {lab=inp}
N -200 -790 -200 -700 {lab=tailp}
N -200 -700 -115 -700 {lab=tailp}
N -115 -700 -30 -700 {lab=tailp}
N -200 -560 -200 -530 {lab=vss}
N -200 -590 -200 -700 {lab=tailp}
N -200 -530 -200 -440 {lab=vss}
N -200 -960 -390 -960 {lab=foldn}
N -390 -960 -450 -960 {lab=foldn}
N -450 -1080 -450 -1110 {lab=vdd}
N -450 -1110 -450 -1200 {lab=vdd}
N -450 -1050 -450 -960 {lab=foldn}
N -450 -910 -450 -960 {lab=foldn}
N -450 -850 -450 -780 {lab=outn}
N -450 -710 -450 -780 {lab=outn}
N -450 -650 -450 -620 {lab=sinkn}
N -450 -620 -450 -590 {lab=sinkn}
N -450 -560 -450 -530 {lab=vss}
N -450 -530 -450 -440 {lab=vss}
N -450 -780 -700 -780 {lab=outn}
N -700 -780 -900 -780 {lab=outn}
N -700 -720 -700 -650 {lab=capn}
N -700 -650 -700 -590 {lab=capn}
N -700 -530 -700 -440 {lab=vss}
N 200 -1080 200 -1110 {lab=vdd}
N 200 -1110 200 -1200 {lab=vdd}
N 200 -1050 200 -960 {lab=foldp}
N 200 -850 200 -960 {lab=foldp}
N 90 -820 160 -820 {lab=inn}
N 200 -790 200 -700 {lab=tailn}
N 200 -700 115 -700 {lab=tailn}
N 115 -700 30 -700 {lab=tailn}
N 200 -560 200 -530 {lab=vss}
N 200 -590 200 -700 {lab=tailn}
N 200 -530 200 -440 {lab=vss}
N 200 -960 390 -960 {lab=foldp}
N 390 -960 450 -960 {lab=foldp}
N 450 -1080 450 -1110 {lab=vdd}
N 450 -1110 450 -1200 {lab=vdd}
N 450 -1050 450 -960 {lab=foldp}
N 450 -910 450 -960 {lab=foldp}
N 450 -850 450 -780 {lab=outp}
N 450 -710 450 -780 {lab=outp}
N 450 -650 450 -620 {lab=sinkp}
N 450 -620 450 -590 {lab=sinkp}
N 450 -560 450 -530 {lab=vss}
N 450 -530 450 -440 {lab=vss}
N 450 -780 700 -780 {lab=outp}
N 700 -780 900 -780 {lab=outp}
N 700 -720 700 -650 {lab=capp}
N 700 -650 700 -590 {lab=capp}
N 700 -530 700 -440 {lab=vss}
N 1550 -1080 1550 -1110 {lab=vdd}
N 1550 -1110 1550 -1200 {lab=vdd}
N 1510 -1080 1450 -1080 {lab=cmfb}
N 1450 -1080 1450 -905 {lab=cmfb}
N 1450 -905 1550 -905 {lab=cmfb}
N 1550 -1050 1550 -1020 {lab=cmfb_fold}
N 1550 -1020 1550 -990 {lab=cmfb_fold}
N 1590 -960 1630 -960 {lab=vbp_casc}
N 1550 -930 1550 -905 {lab=cmfb}
N 1550 -905 1550 -880 {lab=cmfb}
N 1550 -820 1550 -780 {lab=cm_sense}
N 1130 -700 1090 -700 {lab=outn}
N 1170 -730 1170 -1200 {lab=vdd}
N 1170 -670 1170 -640 {lab=cm_tailn}
N 1420 -730 1420 -780 {lab=cm_sense}
N 1420 -780 1485 -780 {lab=cm_sense}
N 1485 -780 1550 -780 {lab=cm_sense}
N 1420 -670 1420 -640 {lab=cm_tailn}
N 1970 -700 2010 -700 {lab=outp}
N 1930 -730 1930 -1200 {lab=vdd}
N 1930 -670 1930 -640 {lab=cm_tailp}
N 1680 -730 1680 -780 {lab=cm_sense}
N 1680 -780 1550 -780 {lab=cm_sense}
N 1680 -670 1680 -640 {lab=cm_tailp}
N 1870 -640 1930 -640 {lab=cm_tailp}
N 1460 -700 1550 -700 {lab=vcm}
N 1550 -700 1640 -700 {lab=vcm}
N 1550 -700 1550 -620 {lab=vcm}
N -1750 -250 -1750 -220 {lab=vss}
N -1530 -250 -1530 -220 {lab=vss}
N -1310 -250 -1310 -220 {lab=vss}
N -1090 -250 -1090 -220 {lab=vss}
N -870 -250 -870 -220 {lab=vss}
N -650 -250 -650 -220 {lab=vss}
N -430 -250 -430 -220 {lab=vss}
N -210 -250 -210 -220 {lab=vss}
N 10 -250 10 -220 {lab=vss}
N 230 -250 230 -220 {lab=vss}
N 450 -250 450 -220 {lab=vss}
N 670 -250 670 -220 {lab=vss}
N -1750 -220 -1530 -220 {lab=vss}
N -1530 -220 -1310 -220 {lab=vss}
N -1310 -220 -1090 -220 {lab=vss}
N -1090 -220 -870 -220 {lab=vss}
N -870 -220 -650 -220 {lab=vss}
N -650 -220 -430 -220 {lab=vss}
N -430 -220 -210 -220 {lab=vss}
N -210 -220 10 -220 {lab=vss}
N 10 -220 230 -220 {lab=vss}
N 230 -220 450 -220 {lab=vss}
N 450 -220 670 -220 {lab=vss}
C {iopin.sym} -1900 -1200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1900 -440 0 1 {name=p2 lab=vss}
C {ipin.sym} -90 -820 0 1 {name=p3 lab=inp}
C {ipin.sym} 90 -820 0 0 {name=p4 lab=inn}
C {opin.sym} 900 -780 0 0 {name=p5 lab=outp}
C {opin.sym} -900 -780 0 1 {name=p6 lab=outn}
C {ipin.sym} 1550 -620 3 0 {name=p7 lab=vcm}
C {ipin.sym} -1900 -640 0 0 {name=p8 lab=ib}
T {Bias} -1750 -1280 0 0 0.3 0.3 {}
T {Input pair} -110 -1280 0 0 0.3 0.3 {}
T {Fold and cascodes} -560 -1280 0 0 0.3 0.3 {}
T {CMFB} 1500 -1280 0 0 0.3 0.3 {}
T {Integrating load} -900 -870 0 0 0.3 0.3 {}
T {Integrating load} 730 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1770 -560 0 0 {name=M0 l=4u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
T {ib diode, 5 units of 2 uA
2u/4u units, long L for
mirror accuracy} -1739 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -1080 0 0 {name=M18 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1500 -1020 0 0 {name=l1 lab=ref_fold}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -960 0 1 {name=M19 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1500 -960 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -1600 -915 0 0 {name=l3 lab=vbp}
C {sg13g2_pr/rppd.sym} -1500 -870 0 1 {name=R1 w=0.5e-6 l=167.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1500 -700 0 0 {name=l4 lab=vbp_casc}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 -560 0 0 {name=M20 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 unit, 2 uA into
the pMOS reference} -1489 -515 0 0 0.2 0.2 {}
T {M18, M19: reference diode,
2 uA, cascoded like the
fold sources} -1489 -1035 0 0 0.2 0.2 {}
T {85 k, drops 0.18 V at 2 uA
for the cascode gates} -1400 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -1080 0 0 {name=M21 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -1080 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -1200 -960 0 1 {name=l6 lab=vbn_casc}
T {copy of M18, 2.3 uA} -1189 -1035 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 -870 0 0 {name=R2 w=0.5e-6 l=167.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -700 0 1 {name=l7 lab=vbn_ref}
T {85 k, 0.2 V above M22:
0.27 V on the sinks} -1185 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -560 0 0 {name=M22 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one sink unit as a diode} -1189 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -1080 0 1 {name=M8 l=1u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -1080 0 1 {name=l8 lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -820 0 1 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -820 0 1 {name=l9 lab=vss}
C {lab_wire.sym} -115 -700 0 0 {name=l10 lab=tailp}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -560 0 1 {name=M3 l=4u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -560 0 1 {name=l11 lab=ib}
C {lab_wire.sym} -390 -960 0 0 {name=l12 lab=foldn}
C {sg13g2_pr/sg13_lv_pmos.sym} -430 -1080 0 1 {name=M6 l=1u w=8u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -410 -1080 0 1 {name=l13 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -430 -880 0 1 {name=M10 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -450 -880 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -410 -880 0 1 {name=l15 lab=vbp_casc}
C {sg13g2_pr/sg13_lv_nmos.sym} -430 -680 0 1 {name=M12 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -450 -680 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -410 -680 0 1 {name=l17 lab=vbn_casc}
C {lab_pin.sym} -450 -620 0 1 {name=l18 lab=sinkn}
C {sg13g2_pr/sg13_lv_nmos.sym} -430 -560 0 1 {name=M14 l=4u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -410 -560 0 1 {name=l19 lab=ib}
C {sg13g2_pr/rppd.sym} -700 -750 0 0 {name=R6 w=1e-6 l=67.01e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -650 0 0 {name=l20 lab=capn}
C {sg13g2_pr/cap_cmim.sym} -700 -560 0 0 {name=C2 model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -1080 0 0 {name=M7 l=1u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -1080 0 0 {name=l21 lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -820 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -820 0 0 {name=l22 lab=vss}
C {lab_wire.sym} 115 -700 0 0 {name=l23 lab=tailn}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -560 0 0 {name=M4 l=4u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -560 0 0 {name=l24 lab=ib}
C {lab_wire.sym} 390 -960 0 0 {name=l25 lab=foldp}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -1080 0 0 {name=M5 l=1u w=8u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 410 -1080 0 0 {name=l26 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -880 0 0 {name=M9 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -880 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 410 -880 0 0 {name=l28 lab=vbp_casc}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -680 0 0 {name=M11 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 -680 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 410 -680 0 0 {name=l30 lab=vbn_casc}
C {lab_pin.sym} 450 -620 0 0 {name=l31 lab=sinkp}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -560 0 0 {name=M13 l=4u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 -560 0 0 {name=l32 lab=ib}
C {sg13g2_pr/rppd.sym} 700 -750 0 1 {name=R5 w=1e-6 l=67.01e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -650 0 1 {name=l33 lab=capp}
C {sg13g2_pr/cap_cmim.sym} 700 -560 0 1 {name=C1 model=cap_cmim w=25.76e-6 l=25.76e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -700 3 0 {name=R3 w=1e-6 l=111.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {M7, M8: CMFB share of the
fold, 4 units of M26: 7 uA} -211 -1035 0 1 0.2 0.2 {}
T {M5, M6: fold sources, 7 units:
15 uA. With M7, M8 22 uA over
10 uA sinks, so the cascode
stays on at the x1 extremes} -461 -1035 0 1 0.2 0.2 {}
T {M9, M10: 10 uA at the density
of M19, so M5, M6 copy M18} -461 -835 0 1 0.2 0.2 {}
T {M11, M12: cascodes for
output resistance} -461 -635 0 1 0.2 0.2 {}
T {M13, M14: sinks,
5 units: 10 uA} -461 -515 0 1 0.2 0.2 {}
T {M1, M2: 12.5 uA each, weak
inversion at 1 um L. 1/gm of
3.2 k against 14.4 k of R3
a side, so R3 sets gm2} -211 -775 0 1 0.2 0.2 {}
T {M3, M4: tails,
6 units: 12.5 uA} -211 -515 0 1 0.2 0.2 {}
T {R3: 29 k, sets gm2 = 50 uS} -60 -650 0 0 0.2 0.2 {}
T {R5, R6: R_z = 17.3 k, set on the model
for the spread of the RC products} -720 -720 0 1 0.2 0.2 {}
T {C1, C2: 1 pF, the loop C2
25.76 um a side} -720 -530 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 -1080 0 0 {name=M26 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1550 -1020 0 0 {name=l34 lab=cmfb_fold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1570 -960 0 1 {name=M27 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1550 -960 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1630 -960 0 1 {name=l36 lab=vbp_casc}
C {lab_pin.sym} 1450 -905 0 0 {name=l37 lab=cmfb}
T {M26, M27: CMFB diode, 1.8 uA
cascoded like M18, M19} 1610 -1035 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 -850 0 0 {name=R4 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.2 k, probe point} 1565 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -700 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1090 -700 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1170 -700 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -700 0 1 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -700 0 1 {name=l40 lab=vss}
C {lab_wire.sym} 1230 -640 0 0 {name=l41 lab=cm_tailn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -560 0 0 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -700 0 1 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2010 -700 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 1930 -700 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -700 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -700 0 0 {name=l45 lab=vss}
C {lab_wire.sym} 1870 -640 0 0 {name=l46 lab=cm_tailp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -560 0 1 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1485 -780 0 0 {name=l48 lab=cm_sense}
T {M15, M16, M17, M23: sensing
pairs, 1 uA a side} 1190 -860 0 0 0.2 0.2 {}
T {M24, M25, M28, M29: half units,
1 uA each side; R7 and R8 (100 k)
spread each sense pair over
+-0.2 V of x2 swing} 1500 -515 0 0 0.2 0.2 {}
T {Wire loads} -1800 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -1750 -280 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -1750 -310 0 0 {name=l49 lab=outp}
C {sg13g2_pr/cap_cpara.sym} -1530 -280 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -1530 -310 0 0 {name=l50 lab=outn}
C {sg13g2_pr/cap_cpara.sym} -1310 -280 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1310 -310 0 0 {name=l51 lab=inp}
C {sg13g2_pr/cap_cpara.sym} -1090 -280 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1090 -310 0 0 {name=l52 lab=inn}
C {sg13g2_pr/cap_cpara.sym} -870 -280 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -870 -310 0 0 {name=l53 lab=foldp}
C {sg13g2_pr/cap_cpara.sym} -650 -280 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -650 -310 0 0 {name=l54 lab=foldn}
C {sg13g2_pr/cap_cpara.sym} -430 -280 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -430 -310 0 0 {name=l55 lab=cmfb}
C {sg13g2_pr/cap_cpara.sym} -210 -280 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -210 -310 0 0 {name=l56 lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 10 -280 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10 -310 0 0 {name=l57 lab=vbp_casc}
C {sg13g2_pr/cap_cpara.sym} 230 -280 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 230 -310 0 0 {name=l58 lab=vbn_casc}
C {sg13g2_pr/cap_cpara.sym} 450 -280 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 -310 0 0 {name=l59 lab=ib}
C {sg13g2_pr/cap_cpara.sym} 670 -280 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 670 -310 0 0 {name=l60 lab=vcm}
C {lab_pin.sym} -1750 -220 0 0 {name=l61 lab=vss}
T {lumped wire capacitance of each net} 790 -290 0 0 0.2 0.2 {}
N 700 -440 1170 -440 {lab=vss}
N 1170 -440 1420 -440 {lab=vss}
N 1420 -440 1680 -440 {lab=vss}
N 1680 -440 1930 -440 {lab=vss}
N 1170 -640 1230 -640 {lab=cm_tailn}
N 1230 -640 1265 -640 {lab=cm_tailn}
N 1325 -640 1370 -640 {lab=cm_refn}
N 1370 -640 1420 -640 {lab=cm_refn}
C {sg13g2_pr/rppd.sym} 1295 -640 3 0 {name=R8 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1370 -640 0 0 {name=l200 lab=cm_refn}
N 1170 -640 1170 -590 {lab=cm_tailn}
N 1170 -560 1170 -530 {lab=vss}
N 1170 -530 1170 -440 {lab=vss}
N 1130 -560 1090 -560 {lab=ib}
C {lab_pin.sym} 1090 -560 0 0 {name=l42 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -560 0 1 {name=M29 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -640 1420 -590 {lab=cm_refn}
N 1420 -560 1420 -530 {lab=vss}
N 1420 -530 1420 -440 {lab=vss}
N 1460 -560 1500 -560 {lab=ib}
C {lab_pin.sym} 1500 -560 0 1 {name=l201 lab=ib}
N 1680 -640 1730 -640 {lab=cm_refp}
N 1730 -640 1775 -640 {lab=cm_refp}
N 1835 -640 1870 -640 {lab=cm_tailp}
C {sg13g2_pr/rppd.sym} 1805 -640 3 0 {name=R7 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1730 -640 0 0 {name=l202 lab=cm_refp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -560 0 0 {name=M28 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 -640 1680 -590 {lab=cm_refp}
N 1680 -560 1680 -530 {lab=vss}
N 1680 -530 1680 -440 {lab=vss}
N 1640 -560 1600 -560 {lab=ib}
C {lab_pin.sym} 1600 -560 0 0 {name=l203 lab=ib}
N 1930 -640 1930 -590 {lab=cm_tailp}
N 1930 -560 1930 -530 {lab=vss}
N 1930 -530 1930 -440 {lab=vss}
N 1970 -560 2010 -560 {lab=ib}
C {lab_pin.sym} 2010 -560 0 1 {name=l47 lab=ib}
