v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac.sch  Six-bit offset trim at the summing nodes} 0 -180 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 880 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 660 0 0 {name=p3 lab=ib}
C {iopin.sym} 2560 440 0 0 {name=p4 lab=outp}
C {iopin.sym} 2560 480 0 0 {name=p5 lab=outn}
C {ipin.sym} 2040 150 0 0 {name=p6 lab=t5}
C {ipin.sym} 1700 150 0 0 {name=p7 lab=t4}
C {ipin.sym} 1360 150 0 0 {name=p8 lab=t3}
C {ipin.sym} 1020 150 0 0 {name=p9 lab=t2}
C {ipin.sym} 680 150 0 0 {name=p10 lab=t1}
C {ipin.sym} 340 150 0 0 {name=p11 lab=t0}
T {Switch drivers} 40 -80 0 0 0.3 0.3 {}
T {MI0P to MI5N: minimum L, the trim bits are static} 420 320 0 0 0.2 0.2 {}
T {Binary sinks and steering pairs} 40 360 0 0 0.3 0.3 {}
T {MR: 125 unit fingers. The units sit at higher Vds
and draw 12.5 nA each against a 100-finger diode} 40 900 0 0 0.2 0.2 {}
T {MU0: 10 nA unit, 5 um2. Every finger
0.5 um wide to match} 400 900 0 0 0.2 0.2 {}
T {MU1: 20 nA, 2 fingers} 740 900 0 0 0.2 0.2 {}
T {MU2: 40 nA, 4 fingers} 1080 900 0 0 0.2 0.2 {}
T {MU3: 80 nA, 8 fingers} 1420 900 0 0 0.2 0.2 {}
T {MU4: 160 nA, 16 fingers} 1760 900 0 0 0.2 0.2 {}
T {MU5: 320 nA, 32 fingers} 2100 900 0 0 0.2 0.2 {}
T {MN0 to MN5, MP0 to MP5:
long enough that an off
switch leaks far below 10 nA} 40 500 0 0 0.2 0.2 {}
T {CW1, CW2: wire to
the summing nodes} 2400 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 760 0 0 {name=MR w=62.5u l=10u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 760 0 0 {name=MU0 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 760 0 0 {name=MU1 w=1u l=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 760 0 0 {name=MU2 w=2u l=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 760 0 0 {name=MU3 w=4u l=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 760 0 0 {name=MU4 w=8u l=10u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 760 0 0 {name=MU5 w=16u l=10u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 580 0 1 {name=MN0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 580 0 0 {name=MP0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 580 0 1 {name=MN1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 580 0 0 {name=MP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 580 0 1 {name=MN2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 580 0 0 {name=MP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 580 0 1 {name=MN3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 580 0 0 {name=MP3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 580 0 1 {name=MN4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 580 0 0 {name=MP4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 580 0 1 {name=MN5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 580 0 0 {name=MP5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=MI0P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MI0N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=MI1P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MI1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MI2P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MI2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=MI3P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MI3N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MI4P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 200 0 0 {name=MI4N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 100 0 0 {name=MI5P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=MI5N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2440 380 2 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2480 560 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 0 0 2560 0 {lab=vdd}
N 0 300 2560 300 {lab=vss}
C {lab_pin.sym} 0 300 0 0 {name=l1 lab=vss}
N 440 100 440 70 {lab=vdd}
N 440 200 440 230 {lab=vss}
N 440 0 440 70 {lab=vdd}
N 440 230 440 300 {lab=vss}
N 440 130 440 150 {lab=b0}
N 440 150 440 170 {lab=b0}
N 440 150 500 150 {lab=b0}
C {lab_pin.sym} 500 150 0 1 {name=l2 lab=b0}
N 400 100 400 150 {lab=t0}
N 400 150 400 200 {lab=t0}
N 340 150 400 150 {lab=t0}
N 780 100 780 70 {lab=vdd}
N 780 200 780 230 {lab=vss}
N 780 0 780 70 {lab=vdd}
N 780 230 780 300 {lab=vss}
N 780 130 780 150 {lab=b1}
N 780 150 780 170 {lab=b1}
N 780 150 840 150 {lab=b1}
C {lab_pin.sym} 840 150 0 1 {name=l3 lab=b1}
N 740 100 740 150 {lab=t1}
N 740 150 740 200 {lab=t1}
N 680 150 740 150 {lab=t1}
N 1120 100 1120 70 {lab=vdd}
N 1120 200 1120 230 {lab=vss}
N 1120 0 1120 70 {lab=vdd}
N 1120 230 1120 300 {lab=vss}
N 1120 130 1120 150 {lab=b2}
N 1120 150 1120 170 {lab=b2}
N 1120 150 1180 150 {lab=b2}
C {lab_pin.sym} 1180 150 0 1 {name=l4 lab=b2}
N 1080 100 1080 150 {lab=t2}
N 1080 150 1080 200 {lab=t2}
N 1020 150 1080 150 {lab=t2}
N 1460 100 1460 70 {lab=vdd}
N 1460 200 1460 230 {lab=vss}
N 1460 0 1460 70 {lab=vdd}
N 1460 230 1460 300 {lab=vss}
N 1460 130 1460 150 {lab=b3}
N 1460 150 1460 170 {lab=b3}
N 1460 150 1520 150 {lab=b3}
C {lab_pin.sym} 1520 150 0 1 {name=l5 lab=b3}
N 1420 100 1420 150 {lab=t3}
N 1420 150 1420 200 {lab=t3}
N 1360 150 1420 150 {lab=t3}
N 1800 100 1800 70 {lab=vdd}
N 1800 200 1800 230 {lab=vss}
N 1800 0 1800 70 {lab=vdd}
N 1800 230 1800 300 {lab=vss}
N 1800 130 1800 150 {lab=b4}
N 1800 150 1800 170 {lab=b4}
N 1800 150 1860 150 {lab=b4}
C {lab_pin.sym} 1860 150 0 1 {name=l6 lab=b4}
N 1760 100 1760 150 {lab=t4}
N 1760 150 1760 200 {lab=t4}
N 1700 150 1760 150 {lab=t4}
N 2140 100 2140 70 {lab=vdd}
N 2140 200 2140 230 {lab=vss}
N 2140 0 2140 70 {lab=vdd}
N 2140 230 2140 300 {lab=vss}
N 2140 130 2140 150 {lab=b5}
N 2140 150 2140 170 {lab=b5}
N 2140 150 2200 150 {lab=b5}
C {lab_pin.sym} 2200 150 0 1 {name=l7 lab=b5}
N 2100 100 2100 150 {lab=t5}
N 2100 150 2100 200 {lab=t5}
N 2040 150 2100 150 {lab=t5}
N 0 880 2560 880 {lab=vss}
N 360 440 700 440 {lab=outp}
N 700 440 1040 440 {lab=outp}
N 1040 440 1380 440 {lab=outp}
N 1380 440 1720 440 {lab=outp}
N 1720 440 2060 440 {lab=outp}
N 2060 440 2440 440 {lab=outp}
N 2440 440 2560 440 {lab=outp}
N 520 480 860 480 {lab=outn}
N 860 480 1200 480 {lab=outn}
N 1200 480 1540 480 {lab=outn}
N 1540 480 1880 480 {lab=outn}
N 1880 480 2220 480 {lab=outn}
N 2220 480 2480 480 {lab=outn}
N 2480 480 2560 480 {lab=outn}
N 200 760 200 790 {lab=vss}
N 80 660 200 660 {lab=ib}
N 200 660 200 690 {lab=ib}
N 200 690 200 730 {lab=ib}
N 160 760 160 690 {lab=ib}
N 160 690 200 690 {lab=ib}
N 160 760 160 830 {lab=ib}
N 160 830 400 830 {lab=ib}
N 400 830 740 830 {lab=ib}
N 740 830 1080 830 {lab=ib}
N 1080 830 1420 830 {lab=ib}
N 1420 830 1760 830 {lab=ib}
N 1760 830 2100 830 {lab=ib}
N 200 790 200 880 {lab=vss}
C {lab_pin.sym} 360 580 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 520 580 0 0 {name=l9 lab=vss}
N 360 550 360 440 {lab=outp}
N 520 550 520 480 {lab=outn}
N 360 610 360 640 {lab=s0}
N 360 640 440 640 {lab=s0}
N 440 640 520 640 {lab=s0}
N 520 640 520 610 {lab=s0}
N 320 580 300 580 {lab=b0}
C {lab_pin.sym} 300 580 0 0 {name=l10 lab=b0}
N 560 580 580 580 {lab=t0}
C {lab_pin.sym} 580 580 0 1 {name=l11 lab=t0}
N 440 760 440 790 {lab=vss}
N 440 730 440 640 {lab=s0}
C {lab_wire.sym} 440 690 0 0 {name=l12 lab=s0}
N 400 760 400 830 {lab=ib}
N 440 790 440 880 {lab=vss}
C {lab_pin.sym} 700 580 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 860 580 0 0 {name=l14 lab=vss}
N 700 550 700 440 {lab=outp}
N 860 550 860 480 {lab=outn}
N 700 610 700 640 {lab=s1}
N 700 640 780 640 {lab=s1}
N 780 640 860 640 {lab=s1}
N 860 640 860 610 {lab=s1}
N 660 580 640 580 {lab=b1}
C {lab_pin.sym} 640 580 0 0 {name=l15 lab=b1}
N 900 580 920 580 {lab=t1}
C {lab_pin.sym} 920 580 0 1 {name=l16 lab=t1}
N 780 760 780 790 {lab=vss}
N 780 730 780 640 {lab=s1}
C {lab_wire.sym} 780 690 0 0 {name=l17 lab=s1}
N 740 760 740 830 {lab=ib}
N 780 790 780 880 {lab=vss}
C {lab_pin.sym} 1040 580 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1200 580 0 0 {name=l19 lab=vss}
N 1040 550 1040 440 {lab=outp}
N 1200 550 1200 480 {lab=outn}
N 1040 610 1040 640 {lab=s2}
N 1040 640 1120 640 {lab=s2}
N 1120 640 1200 640 {lab=s2}
N 1200 640 1200 610 {lab=s2}
N 1000 580 980 580 {lab=b2}
C {lab_pin.sym} 980 580 0 0 {name=l20 lab=b2}
N 1240 580 1260 580 {lab=t2}
C {lab_pin.sym} 1260 580 0 1 {name=l21 lab=t2}
N 1120 760 1120 790 {lab=vss}
N 1120 730 1120 640 {lab=s2}
C {lab_wire.sym} 1120 690 0 0 {name=l22 lab=s2}
N 1080 760 1080 830 {lab=ib}
N 1120 790 1120 880 {lab=vss}
C {lab_pin.sym} 1380 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1540 580 0 0 {name=l24 lab=vss}
N 1380 550 1380 440 {lab=outp}
N 1540 550 1540 480 {lab=outn}
N 1380 610 1380 640 {lab=s3}
N 1380 640 1460 640 {lab=s3}
N 1460 640 1540 640 {lab=s3}
N 1540 640 1540 610 {lab=s3}
N 1340 580 1320 580 {lab=b3}
C {lab_pin.sym} 1320 580 0 0 {name=l25 lab=b3}
N 1580 580 1600 580 {lab=t3}
C {lab_pin.sym} 1600 580 0 1 {name=l26 lab=t3}
N 1460 760 1460 790 {lab=vss}
N 1460 730 1460 640 {lab=s3}
C {lab_wire.sym} 1460 690 0 0 {name=l27 lab=s3}
N 1420 760 1420 830 {lab=ib}
N 1460 790 1460 880 {lab=vss}
C {lab_pin.sym} 1720 580 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1880 580 0 0 {name=l29 lab=vss}
N 1720 550 1720 440 {lab=outp}
N 1880 550 1880 480 {lab=outn}
N 1720 610 1720 640 {lab=s4}
N 1720 640 1800 640 {lab=s4}
N 1800 640 1880 640 {lab=s4}
N 1880 640 1880 610 {lab=s4}
N 1680 580 1660 580 {lab=b4}
C {lab_pin.sym} 1660 580 0 0 {name=l30 lab=b4}
N 1920 580 1940 580 {lab=t4}
C {lab_pin.sym} 1940 580 0 1 {name=l31 lab=t4}
N 1800 760 1800 790 {lab=vss}
N 1800 730 1800 640 {lab=s4}
C {lab_wire.sym} 1800 690 0 0 {name=l32 lab=s4}
N 1760 760 1760 830 {lab=ib}
N 1800 790 1800 880 {lab=vss}
C {lab_pin.sym} 2060 580 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2220 580 0 0 {name=l34 lab=vss}
N 2060 550 2060 440 {lab=outp}
N 2220 550 2220 480 {lab=outn}
N 2060 610 2060 640 {lab=s5}
N 2060 640 2140 640 {lab=s5}
N 2140 640 2220 640 {lab=s5}
N 2220 640 2220 610 {lab=s5}
N 2020 580 2000 580 {lab=b5}
C {lab_pin.sym} 2000 580 0 0 {name=l35 lab=b5}
N 2260 580 2280 580 {lab=t5}
C {lab_pin.sym} 2280 580 0 1 {name=l36 lab=t5}
N 2140 760 2140 790 {lab=vss}
N 2140 730 2140 640 {lab=s5}
C {lab_wire.sym} 2140 690 0 0 {name=l37 lab=s5}
N 2100 760 2100 830 {lab=ib}
N 2140 790 2140 880 {lab=vss}
N 2440 410 2440 440 {lab=outp}
N 2440 350 2440 300 {lab=vss}
N 2480 530 2480 480 {lab=outn}
N 2480 590 2480 880 {lab=vss}
