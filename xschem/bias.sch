v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Reference current, bias lines and DAC sources} 0 -180 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 580 0 1 {name=p2 lab=vss}
C {ipin.sym} 240 330 0 0 {name=p3 lab=vref}
C {opin.sym} 180 1060 0 0 {name=p4 lab=ib_ota}
C {opin.sym} 340 1060 0 0 {name=p5 lab=ib_gmc}
C {opin.sym} 500 1060 0 0 {name=p6 lab=ib_quant}
C {opin.sym} 660 1060 0 0 {name=p7 lab=ib_trim}
C {opin.sym} 860 1015 0 0 {name=p8 lab=vcm1}
C {opin.sym} 860 1115 0 0 {name=p9 lab=vcm2}
C {opin.sym} 1160 1180 0 0 {name=p10 lab=d1tail}
C {opin.sym} 1060 1100 0 1 {name=p11 lab=d1cmp}
C {opin.sym} 1260 1100 0 0 {name=p12 lab=d1cmn}
C {opin.sym} 1620 1180 0 0 {name=p13 lab=d2tail}
C {opin.sym} 1520 1100 0 1 {name=p14 lab=d2cmp}
C {opin.sym} 1720 1100 0 0 {name=p15 lab=d2cmn}
T {Reference loop} 40 -80 0 0 0.3 0.3 {}
T {nMOS and degenerated pMOS lines} 1020 -80 0 0 0.3 0.3 {}
T {RA1: 150 k from vdd, so the amplifier
starts without I_ref
MA5, MA6: amplifier tail 1:1 from RA1,
4.3 uA at ss_cold, 5.8 uA at tt} 40 600 0 0 0.2 0.2 {}
T {MA1, MA2: long L, weak inversion. Sources near 0.3 V
leave the tail room at ss_cold
MA3, MA4: mirror diode on the feedback side,
so pg falls when vfb is low} 300 600 0 0 0.2 0.2 {}
T {CA1: 4.5 pF dominant pole at pg,
PM against the vfb pole
RF1, CF1: 16 k and 6.3 pF, 1.6 MHz. RF1's
thermal noise moves every mirrored current,
DAC1's tail among them, so it is kept small.
At 20 k it was 47% of the tail's noise} 620 600 0 0 0.2 0.2 {}
T {MP1: pass device, 10 uA,
0.40 V of room at 1.08 V
RM1: 0.4 R_u, sets MP1's drain near nd,
so MC1 copies it at the same Vsd
(0.9% short at ss_cold without it)
RR1 to RR3: R_ref = 3 R_u,
same unit as R_in
CW1: wire load on vfb} 860 600 0 0 0.2 0.2 {}
T {MC1: copy of MP1
MN1: 30 um2 for 1/f noise and matching
MR1: DAC switch at half width, gate at vdd.
MN1's drain then sits at DAC1's tail voltage
and MT1 copies it at the same Vds, 2% short
at ss_cold with a plain diode
RN1: 0.3 V degeneration at 10 uA
RF2, CF2: 20 k and 5 pF at DAC1's tail gate} 1080 600 0 0 0.2 0.2 {}
T {MC2: second copy of MP1
MN3: undegenerated diode, so the sink
below pd keeps its room at ss_cold
MN2: copy of MN3, 10 uA into MD1
MD1: 40 um2, degenerated like the
DAC1 CM sources (RP1 0.3 V at 10 uA)
RF3, CF3: 200 k and 1 pF, 0.8 MHz, on the
CM sources, whose gate noise is common mode} 1420 600 0 0 0.2 0.2 {}
T {Block, CM-level and DAC sources} 40 800 0 0 0.3 0.3 {}
T {MB1 to MB3: 10 uA block biases, copies of MP1
MB4: 1 uA, a tenth of MP1 in W} 140 1460 0 0 0.2 0.2 {}
T {MV1: 10 uA into 75 k
RV1: 15 k, vcm1 = 1.25 vref
RV2 to RV4: 3 R_u as R_ref,
so vcm2 tracks vref} 620 1460 0 0 0.2 0.2 {}
T {MS1, MS2: 10 uA CM sources, 40 um2
RS1, RS2: 30 k, 0.3 V at 10 uA
MT1: 20 uA tail, 60 um2
RT1: 15 k, 0.3 V} 1000 1460 0 0 0.2 0.2 {}
T {MS3, MS4: 2.8 uA, no degeneration, as x2 peaks
near 0.75 V. Long L for output resistance at x2
MT2: 5.6 uA tail
RT2: 53.4 k, 0.3 V} 1460 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 330 0 0 {name=MA1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 330 0 1 {name=MA2 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=MA3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 1 {name=MA4 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MA5 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 460 0 0 {name=MA6 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 130 0 0 {name=RA1 w=0.5e-6 l=290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 620 150 0 0 {name=CA1 w=55e-6 l=55e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MP1 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 190 0 0 {name=RM1 w=1e-6 l=31.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 920 330 0 0 {name=RR1 w=1e-6 l=77.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 920 420 0 0 {name=RR2 w=1e-6 l=77.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 920 510 0 0 {name=RR3 w=1e-6 l=77.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 840 360 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 170 2 1 {name=RF1 w=0.5e-6 l=31.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 60 0 0 {name=CF1 w=64.8e-6 l=64.8e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 100 0 0 {name=MC1 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 330 0 1 {name=MN1 w=10u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 460 0 0 {name=RN1 w=1e-6 l=115.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 290 0 0 {name=RF2 w=0.5e-6 l=38.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CF2 w=58e-6 l=58e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=MC2 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 330 0 1 {name=MN3 w=10u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 330 0 0 {name=MN2 w=10u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 160 0 0 {name=MD1 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 60 0 0 {name=RP1 w=1e-6 l=115.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 170 2 1 {name=RF3 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1800 60 0 0 {name=CF3 w=26e-6 l=26e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1290 0 0 {name=MT1 w=20u l=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 1380 0 0 {name=RT1 w=1e-6 l=57.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1010 0 1 {name=MS1 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1060 920 0 0 {name=RS1 w=1e-6 l=115.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1010 0 0 {name=MS2 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1260 920 0 0 {name=RS2 w=1e-6 l=115.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1290 0 0 {name=MT2 w=5.6u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 1380 0 0 {name=RT2 w=1e-6 l=207.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 960 0 1 {name=MS3 w=11.2u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 960 0 0 {name=MS4 w=11.2u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 960 0 0 {name=MB1 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=MB2 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MB3 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 960 0 0 {name=MB4 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MV1 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 1070 0 0 {name=RV1 w=1e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 1160 0 0 {name=RV2 w=1e-6 l=77.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 1250 0 0 {name=RV3 w=1e-6 l=77.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 1340 0 0 {name=RV4 w=1e-6 l=77.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 0 1900 0 {lab=vdd}
N 0 580 1900 580 {lab=vss}
N 100 0 100 100 {lab=vdd}
N 100 160 100 410 {lab=nt}
N 100 410 100 430 {lab=nt}
N 100 460 100 490 {lab=vss}
N 100 490 100 580 {lab=vss}
N 60 460 60 410 {lab=nt}
N 60 410 100 410 {lab=nt}
N 100 410 380 410 {lab=nt}
N 380 410 380 460 {lab=nt}
C {lab_wire.sym} 100 300 0 0 {name=l1 lab=nt}
N 340 100 340 70 {lab=vdd}
N 500 100 500 70 {lab=vdd}
C {lab_pin.sym} 340 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 500 330 0 0 {name=l3 lab=vss}
N 420 460 420 490 {lab=vss}
N 340 0 340 70 {lab=vdd}
N 500 0 500 70 {lab=vdd}
N 380 100 420 100 {lab=na}
N 420 100 460 100 {lab=na}
N 420 100 420 170 {lab=na}
N 420 170 500 170 {lab=na}
N 500 130 500 170 {lab=na}
N 500 170 500 300 {lab=na}
C {lab_wire.sym} 500 280 0 0 {name=l4 lab=na}
N 340 130 340 230 {lab=pg}
N 340 230 340 300 {lab=pg}
N 340 360 340 380 {lab=at}
N 340 380 420 380 {lab=at}
N 420 380 500 380 {lab=at}
N 500 380 500 360 {lab=at}
N 420 430 420 380 {lab=at}
C {lab_wire.sym} 460 380 0 0 {name=l5 lab=at}
N 420 490 420 580 {lab=vss}
N 240 330 300 330 {lab=vref}
N 540 330 540 270 {lab=vfb}
N 340 230 620 230 {lab=pg}
N 620 230 760 230 {lab=pg}
N 760 230 880 230 {lab=pg}
N 880 230 880 100 {lab=pg}
C {lab_wire.sym} 680 230 0 0 {name=l6 lab=pg}
N 620 0 620 120 {lab=vdd}
N 620 180 620 230 {lab=pg}
N 920 100 920 70 {lab=vdd}
N 920 0 920 70 {lab=vdd}
N 920 130 920 160 {lab=pm}
C {lab_wire.sym} 920 145 0 0 {name=l43 lab=pm}
N 920 220 920 270 {lab=vfb}
N 920 270 920 300 {lab=vfb}
N 540 270 840 270 {lab=vfb}
N 840 270 920 270 {lab=vfb}
C {lab_wire.sym} 880 270 0 0 {name=l7 lab=vfb}
N 920 360 920 390 {lab=r1}
N 920 450 920 480 {lab=r2}
N 920 540 920 580 {lab=vss}
C {lab_wire.sym} 920 375 0 0 {name=l8 lab=r1}
C {lab_wire.sym} 920 465 0 0 {name=l9 lab=r2}
N 840 270 840 330 {lab=vfb}
N 840 390 840 580 {lab=vss}
N 760 200 760 230 {lab=pg}
N 760 0 760 30 {lab=vdd}
N 760 90 760 115 {lab=pgf}
N 760 115 760 140 {lab=pgf}
N 760 115 800 115 {lab=pgf}
C {lab_pin.sym} 800 115 0 1 {name=l10 lab=pgf}
N 1100 100 1100 70 {lab=vdd}
N 1100 0 1100 70 {lab=vdd}
N 1060 100 1020 100 {lab=pgf}
C {lab_pin.sym} 1020 100 0 0 {name=l11 lab=pgf}
N 1100 130 1100 250 {lab=nd}
C {lab_pin.sym} 1100 300 0 1 {name=l44 lab=nm}
C {lab_pin.sym} 1020 270 0 1 {name=l45 lab=nd}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1020 300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 330 0 1 {name=l48 lab=nm}
C {lab_wire.sym} 1100 200 0 0 {name=l12 lab=nd}
C {lab_pin.sym} 1100 330 0 0 {name=l13 lab=vss}
N 1140 330 1140 250 {lab=nd}
N 1100 250 1140 250 {lab=nd}
N 1140 250 1200 250 {lab=nd}
N 1200 250 1200 260 {lab=nd}
N 1200 320 1200 350 {lab=ngf}
N 1200 350 1200 370 {lab=ngf}
N 1200 350 1280 350 {lab=ngf}
C {lab_pin.sym} 1280 350 0 1 {name=l14 lab=ngf}
N 1200 430 1200 580 {lab=vss}
N 1100 360 1100 430 {lab=ns1}
C {lab_wire.sym} 1100 400 0 0 {name=l15 lab=ns1}
N 1100 490 1100 580 {lab=vss}
N 1460 100 1460 70 {lab=vdd}
N 1460 0 1460 70 {lab=vdd}
N 1420 100 1380 100 {lab=pgf}
C {lab_pin.sym} 1380 100 0 0 {name=l16 lab=pgf}
N 1460 130 1460 250 {lab=nu}
N 1460 250 1460 300 {lab=nu}
C {lab_wire.sym} 1460 200 0 0 {name=l17 lab=nu}
N 1460 330 1460 360 {lab=vss}
N 1620 330 1620 360 {lab=vss}
N 1500 330 1540 330 {lab=nu}
N 1540 330 1580 330 {lab=nu}
N 1540 330 1540 250 {lab=nu}
N 1540 250 1460 250 {lab=nu}
N 1460 360 1460 580 {lab=vss}
N 1620 360 1620 580 {lab=vss}
N 1620 0 1620 30 {lab=vdd}
N 1620 90 1620 130 {lab=ps1}
C {lab_wire.sym} 1620 110 0 0 {name=l18 lab=ps1}
C {lab_pin.sym} 1620 160 0 1 {name=l19 lab=vdd}
N 1620 190 1620 230 {lab=pd}
N 1620 230 1620 300 {lab=pd}
N 1580 160 1580 230 {lab=pd}
N 1580 230 1620 230 {lab=pd}
N 1620 230 1800 230 {lab=pd}
C {lab_wire.sym} 1620 270 0 0 {name=l20 lab=pd}
N 1800 200 1800 230 {lab=pd}
N 1800 0 1800 30 {lab=vdd}
N 1800 90 1800 115 {lab=pgdf}
N 1800 115 1800 140 {lab=pgdf}
N 1800 115 1840 115 {lab=pgdf}
C {lab_pin.sym} 1840 115 0 1 {name=l21 lab=pgdf}
N 0 860 1900 860 {lab=vdd}
N 0 1440 1900 1440 {lab=vss}
C {lab_pin.sym} 0 860 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 0 1440 0 0 {name=l23 lab=vss}
N 180 960 180 930 {lab=vdd}
N 180 860 180 930 {lab=vdd}
N 140 960 110 960 {lab=pgf}
C {lab_pin.sym} 110 960 0 0 {name=l24 lab=pgf}
N 180 990 180 1060 {lab=ib_ota}
N 340 960 340 930 {lab=vdd}
N 340 860 340 930 {lab=vdd}
N 300 960 270 960 {lab=pgf}
C {lab_pin.sym} 270 960 0 0 {name=l25 lab=pgf}
N 340 990 340 1060 {lab=ib_gmc}
N 500 960 500 930 {lab=vdd}
N 500 860 500 930 {lab=vdd}
N 460 960 430 960 {lab=pgf}
C {lab_pin.sym} 430 960 0 0 {name=l26 lab=pgf}
N 500 990 500 1060 {lab=ib_quant}
N 660 960 660 930 {lab=vdd}
N 660 860 660 930 {lab=vdd}
N 620 960 590 960 {lab=pgf}
C {lab_pin.sym} 590 960 0 0 {name=l27 lab=pgf}
N 660 990 660 1060 {lab=ib_trim}
N 820 960 820 930 {lab=vdd}
N 820 860 820 930 {lab=vdd}
N 780 960 750 960 {lab=pgf}
C {lab_pin.sym} 750 960 0 0 {name=l28 lab=pgf}
N 820 990 820 1015 {lab=vcm1}
N 820 1015 820 1040 {lab=vcm1}
N 820 1015 860 1015 {lab=vcm1}
N 820 1100 820 1115 {lab=vcm2}
N 820 1115 820 1130 {lab=vcm2}
N 820 1115 860 1115 {lab=vcm2}
N 820 1190 820 1220 {lab=v1}
N 820 1280 820 1310 {lab=v2}
N 820 1370 820 1440 {lab=vss}
C {lab_wire.sym} 820 1205 0 0 {name=l29 lab=v1}
C {lab_wire.sym} 820 1295 0 0 {name=l30 lab=v2}
C {lab_pin.sym} 1060 1010 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1260 1010 0 1 {name=l32 lab=vdd}
N 1060 860 1060 890 {lab=vdd}
N 1260 860 1260 890 {lab=vdd}
N 1060 950 1060 980 {lab=ps2}
N 1260 950 1260 980 {lab=ps3}
C {lab_wire.sym} 1060 965 0 0 {name=l33 lab=ps2}
C {lab_wire.sym} 1260 965 0 0 {name=l34 lab=ps3}
N 1100 1010 1160 1010 {lab=pgdf}
N 1160 1010 1220 1010 {lab=pgdf}
N 1160 1010 1160 960 {lab=pgdf}
C {lab_pin.sym} 1160 960 0 1 {name=l35 lab=pgdf}
N 1060 1040 1060 1100 {lab=d1cmp}
N 1260 1040 1260 1100 {lab=d1cmn}
C {lab_pin.sym} 1160 1290 0 1 {name=l36 lab=vss}
N 1160 1260 1160 1180 {lab=d1tail}
N 1120 1290 1090 1290 {lab=ngf}
C {lab_pin.sym} 1090 1290 0 0 {name=l37 lab=ngf}
N 1160 1320 1160 1350 {lab=ts1}
C {lab_wire.sym} 1160 1335 0 0 {name=l38 lab=ts1}
N 1160 1410 1160 1440 {lab=vss}
N 1520 960 1520 930 {lab=vdd}
N 1720 960 1720 930 {lab=vdd}
N 1520 860 1520 930 {lab=vdd}
N 1720 860 1720 930 {lab=vdd}
N 1560 960 1620 960 {lab=pgf}
N 1620 960 1680 960 {lab=pgf}
N 1620 960 1620 910 {lab=pgf}
C {lab_pin.sym} 1620 910 0 1 {name=l39 lab=pgf}
N 1520 990 1520 1100 {lab=d2cmp}
N 1720 990 1720 1100 {lab=d2cmn}
C {lab_pin.sym} 1620 1290 0 1 {name=l40 lab=vss}
N 1620 1260 1620 1180 {lab=d2tail}
N 1580 1290 1550 1290 {lab=ngf}
C {lab_pin.sym} 1550 1290 0 0 {name=l41 lab=ngf}
N 1620 1320 1620 1350 {lab=ts2}
C {lab_wire.sym} 1620 1335 0 0 {name=l42 lab=ts2}
N 1620 1410 1620 1440 {lab=vss}
