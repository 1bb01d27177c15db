v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quantizer.sch  Preamp, master and slave latches, DAC drivers} -1450 -420 0 0 0.4 0.4 {}
T {The master clock passes four more inverters than the slave clock, so the slave is opaque
well before a new decision can leave the SR latch.
The StrongARM outputs reach the SR latch through two inverters, because the NAND inputs load them
by an amount that depends on the held state, which showed as millivolts of hysteresis.
The drivers pull up hard and pull down weakly, so dp and dn cross near 1 V and both DAC switches
conduct through the transition instead of starving the tail.} -1450 -380 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 440 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 230 0 0 {name=p3 lab=inp}
C {ipin.sym} 240 230 0 1 {name=p4 lab=inn}
C {ipin.sym} -800 2560 0 0 {name=p5 lab=clk}
C {iopin.sym} -300 280 0 1 {name=p6 lab=ib}
C {opin.sym} 1100 1860 0 0 {name=p7 lab=dp}
C {opin.sym} -1100 1860 0 1 {name=p8 lab=dn}
C {opin.sym} 1140 2160 0 0 {name=p9 lab=dout}
L 4 -1450 -30 -1050 -30 {}
L 4 -1450 530 -1050 530 {}
L 4 -1450 1170 -1050 1170 {}
L 4 -1450 1690 -1050 1690 {}
L 4 -1450 2390 -1050 2390 {}
T {Preamplifier} -1450 -60 0 0 0.4 0.4 {}
T {StrongARM latch} -1450 500 0 0 0.4 0.4 {}
T {SR latch} -1450 1140 0 0 0.4 0.4 {}
T {Slave latches and drivers} -1450 1660 0 0 0.4 0.4 {}
T {Clock buffer} -1450 2360 0 0 0.4 0.4 {}
T {12.7 k loads, 0.25 V drop at 19.5 uA:
gain near 4, an and ap at 0.95 V} 250 25 0 0 0.2 0.2 {}
T {gm 0.37 mS at 19.5 uA each
(gm/Id of 19), sets the gain of 4} 175 250 0 0 0.2 0.2 {}
T {ib diode, 10 uA} -300 325 0 1 0.2 0.2 {}
T {4 x MB0: 39 uA tail, 1 um L
for output resistance} 20 385 0 0 0.2 0.2 {}
T {cross-coupled pairs,
minimum L for regeneration} 135 710 0 0 0.2 0.2 {}
T {precharge, 0.5u:
light load on the
latch nodes} 420 710 0 0 0.2 0.2 {}
T {minimum L for speed, the
offset is divided by the
preamplifier gain} 200 920 0 0 0.2 0.2 {}
T {clocked tail, minimum L,
sets the evaluation current} 90 992 0 0 0.2 0.2 {}
T {MB1 to MB4 buffer the StrongARM, because the NAND
input load depends on the held state (hysteresis)} 420 1130 0 0 0.2 0.2 {}
T {1u NAND devices, set the
q and qb edges} 140 1130 0 0 0.2 0.2 {}
T {1u pass switches,
on while clks is low} 180 1890 0 0 0.2 0.2 {}
T {2u/1u for
balanced edges} 630 1975 0 0 0.2 0.2 {}
T {weak keeper,
light load on sp_y} 760 2235 0 0 0.2 0.2 {}
T {0.3u feedback switches,
on while clks is high} 280 2215 0 0 0.2 0.2 {}
T {skewed: strong pull-up, weak pull-down,
dp and dn cross near 1 V} 870 1975 0 0 0.2 0.2 {}
T {dout buffer, 1u/0.5u} 975 2280 0 0 0.2 0.2 {}
T {2u/1u: clks and clks_n
for the slave switches} -720 2720 0 0 0.2 0.2 {}
T {half size, delay only: clkm
trails clks by four inverters} -160 2720 0 0 0.2 0.2 {}
T {taper up to MS11 and
the four precharge gates} 400 2720 0 0 0.2 0.2 {}
N 120 0 120 70 {lab=vdd}
N 120 130 120 160 {lab=ap}
N 120 160 120 200 {lab=ap}
N 160 230 240 230 {lab=inn}
N 120 260 120 300 {lab=ptail}
N 120 300 60 300 {lab=ptail}
N 60 300 0 300 {lab=ptail}
N 120 160 300 160 {lab=ap}
N 300 160 400 160 {lab=ap}
N 400 160 560 160 {lab=ap}
N 560 160 560 900 {lab=ap}
N 560 900 160 900 {lab=ap}
N -120 0 -120 70 {lab=vdd}
N -120 130 -120 160 {lab=an}
N -120 160 -120 200 {lab=an}
N -160 230 -240 230 {lab=inp}
N -120 260 -120 300 {lab=ptail}
N -120 300 0 300 {lab=ptail}
N -120 160 -300 160 {lab=an}
N -300 160 -400 160 {lab=an}
N -400 160 -560 160 {lab=an}
N -560 160 -560 900 {lab=an}
N -560 900 -160 900 {lab=an}
N 0 330 0 360 {lab=vss}
N 0 360 0 440 {lab=vss}
N -200 330 -200 360 {lab=vss}
N -200 360 -200 440 {lab=vss}
N -160 330 -140 330 {lab=ib}
N -140 330 -40 330 {lab=ib}
N -200 300 -200 280 {lab=ib}
N -200 280 -140 280 {lab=ib}
N -140 280 -140 330 {lab=ib}
N -200 280 -300 280 {lab=ib}
N -300 0 -120 0 {lab=vdd}
N -120 0 120 0 {lab=vdd}
N 120 0 300 0 {lab=vdd}
N -300 440 -200 440 {lab=vss}
N -200 440 0 440 {lab=vss}
N 0 440 280 440 {lab=vss}
N 280 440 300 440 {lab=vss}
N 120 660 120 630 {lab=vdd}
N 120 560 120 630 {lab=vdd}
N 320 660 320 630 {lab=vdd}
N 320 560 320 630 {lab=vdd}
N 320 810 320 780 {lab=vdd}
N 320 780 320 750 {lab=vdd}
N 120 690 120 720 {lab=sa_on}
N 120 720 120 750 {lab=sa_on}
N 120 690 320 690 {lab=sa_on}
N 80 660 80 700 {lab=sa_op}
N 80 700 80 780 {lab=sa_op}
N 80 700 -120 720 {lab=sa_op}
N 120 810 120 840 {lab=sa_dn}
N 120 840 120 870 {lab=sa_dn}
N 120 840 150 840 {lab=sa_dn}
N 150 840 320 840 {lab=sa_dn}
N 120 930 120 960 {lab=sa_tail}
N 120 960 60 960 {lab=sa_tail}
N 60 960 0 960 {lab=sa_tail}
N 320 690 700 690 {lab=sa_on}
N 700 690 860 690 {lab=sa_on}
N 860 690 860 1340 {lab=sa_on}
N 860 1340 780 1340 {lab=sa_on}
N -120 660 -120 630 {lab=vdd}
N -120 560 -120 630 {lab=vdd}
N -320 660 -320 630 {lab=vdd}
N -320 560 -320 630 {lab=vdd}
N -320 810 -320 780 {lab=vdd}
N -320 780 -320 750 {lab=vdd}
N -120 690 -120 720 {lab=sa_op}
N -120 720 -120 750 {lab=sa_op}
N -120 690 -320 690 {lab=sa_op}
N -80 660 -80 700 {lab=sa_on}
N -80 700 -80 780 {lab=sa_on}
N -80 700 120 720 {lab=sa_on}
N -120 810 -120 840 {lab=sa_dp}
N -120 840 -120 870 {lab=sa_dp}
N -120 840 -150 840 {lab=sa_dp}
N -150 840 -320 840 {lab=sa_dp}
N -120 930 -120 960 {lab=sa_tail}
N -120 960 0 960 {lab=sa_tail}
N -320 690 -700 690 {lab=sa_op}
N -700 690 -860 690 {lab=sa_op}
N -860 690 -860 1340 {lab=sa_op}
N -860 1340 -780 1340 {lab=sa_op}
N 0 990 0 1020 {lab=vss}
N 0 1020 0 1080 {lab=vss}
N -400 560 -320 560 {lab=vdd}
N -320 560 -120 560 {lab=vdd}
N -120 560 120 560 {lab=vdd}
N 120 560 320 560 {lab=vdd}
N 320 560 400 560 {lab=vdd}
N -140 1080 0 1080 {lab=vss}
N 0 1080 140 1080 {lab=vss}
N 740 1280 740 1250 {lab=vdd}
N 740 1400 740 1430 {lab=vss}
N 780 1280 780 1340 {lab=sa_on}
N 780 1340 780 1400 {lab=sa_on}
N 740 1310 740 1340 {lab=set}
N 740 1340 740 1370 {lab=set}
N 740 1340 680 1340 {lab=set}
N 680 1340 620 1340 {lab=set}
N 580 1280 580 1250 {lab=vdd}
N 580 1400 580 1430 {lab=vss}
N 620 1280 620 1340 {lab=set}
N 620 1340 620 1400 {lab=set}
N 580 1310 580 1340 {lab=set_n}
N 580 1340 580 1370 {lab=set_n}
N 580 1340 480 1340 {lab=set_n}
N 480 1340 380 1340 {lab=set_n}
N 740 1200 740 1250 {lab=vdd}
N 740 1430 740 1560 {lab=vss}
N 580 1200 580 1250 {lab=vdd}
N 580 1430 580 1560 {lab=vss}
N 340 1280 340 1250 {lab=vdd}
N 340 1490 340 1520 {lab=vss}
N 160 1280 160 1250 {lab=vdd}
N 380 1280 380 1340 {lab=set_n}
N 380 1340 380 1400 {lab=set_n}
N 340 1200 340 1250 {lab=vdd}
N 160 1200 160 1250 {lab=vdd}
N 340 1310 340 1370 {lab=q}
N 160 1310 340 1310 {lab=q}
N 340 1430 340 1445 {lab=q_mid}
N 340 1445 340 1460 {lab=q_mid}
N 340 1520 340 1560 {lab=vss}
N 120 1280 120 1400 {lab=qb}
N 120 1400 120 1490 {lab=qb}
N 120 1490 300 1490 {lab=qb}
N 160 1310 -120 1400 {lab=q}
N 300 1560 340 1560 {lab=vss}
N 340 1560 420 1560 {lab=vss}
N 420 1560 580 1560 {lab=vss}
N 580 1560 740 1560 {lab=vss}
N 740 1560 800 1560 {lab=vss}
N 160 1310 160 1620 {lab=q}
N 160 1620 160 1660 {lab=q}
N 160 1660 160 1800 {lab=q}
N -740 1280 -740 1250 {lab=vdd}
N -740 1400 -740 1430 {lab=vss}
N -780 1280 -780 1340 {lab=sa_op}
N -780 1340 -780 1400 {lab=sa_op}
N -740 1310 -740 1340 {lab=reset}
N -740 1340 -740 1370 {lab=reset}
N -740 1340 -680 1340 {lab=reset}
N -680 1340 -620 1340 {lab=reset}
N -580 1280 -580 1250 {lab=vdd}
N -580 1400 -580 1430 {lab=vss}
N -620 1280 -620 1340 {lab=reset}
N -620 1340 -620 1400 {lab=reset}
N -580 1310 -580 1340 {lab=reset_n}
N -580 1340 -580 1370 {lab=reset_n}
N -580 1340 -480 1340 {lab=reset_n}
N -480 1340 -380 1340 {lab=reset_n}
N -740 1200 -740 1250 {lab=vdd}
N -740 1430 -740 1560 {lab=vss}
N -580 1200 -580 1250 {lab=vdd}
N -580 1430 -580 1560 {lab=vss}
N -340 1280 -340 1250 {lab=vdd}
N -340 1490 -340 1520 {lab=vss}
N -160 1280 -160 1250 {lab=vdd}
N -380 1280 -380 1340 {lab=reset_n}
N -380 1340 -380 1400 {lab=reset_n}
N -340 1200 -340 1250 {lab=vdd}
N -160 1200 -160 1250 {lab=vdd}
N -340 1310 -340 1370 {lab=qb}
N -160 1310 -340 1310 {lab=qb}
N -340 1430 -340 1445 {lab=qb_mid}
N -340 1445 -340 1460 {lab=qb_mid}
N -340 1520 -340 1560 {lab=vss}
N -120 1280 -120 1400 {lab=q}
N -120 1400 -120 1490 {lab=q}
N -120 1490 -300 1490 {lab=q}
N -160 1310 120 1400 {lab=qb}
N -300 1560 -340 1560 {lab=vss}
N -340 1560 -420 1560 {lab=vss}
N -420 1560 -580 1560 {lab=vss}
N -580 1560 -740 1560 {lab=vss}
N -740 1560 -800 1560 {lab=vss}
N -160 1310 -160 1620 {lab=qb}
N -160 1620 -160 1660 {lab=qb}
N -160 1660 -160 1800 {lab=qb}
N -800 1200 -740 1200 {lab=vdd}
N -740 1200 -580 1200 {lab=vdd}
N -580 1200 -340 1200 {lab=vdd}
N -340 1200 -160 1200 {lab=vdd}
N -160 1200 160 1200 {lab=vdd}
N 160 1200 340 1200 {lab=vdd}
N 340 1200 580 1200 {lab=vdd}
N 580 1200 740 1200 {lab=vdd}
N 740 1200 800 1200 {lab=vdd}
N 160 1800 420 1800 {lab=q}
N 160 1860 420 1860 {lab=sp_x}
N 420 1860 480 1860 {lab=sp_x}
N 480 1860 520 1860 {lab=sp_x}
N 520 1860 580 1860 {lab=sp_x}
N 620 1800 620 1770 {lab=vdd}
N 620 1920 620 1950 {lab=vss}
N 580 1800 580 1860 {lab=sp_x}
N 580 1860 580 1920 {lab=sp_x}
N 620 1830 620 1860 {lab=sp_y}
N 620 1860 620 1890 {lab=sp_y}
N 620 1770 620 1750 {lab=vdd}
N 620 1950 620 1970 {lab=vss}
N 620 1860 680 1860 {lab=sp_y}
N 680 1860 740 1860 {lab=sp_y}
N 740 1860 820 1860 {lab=sp_y}
N 860 1800 860 1770 {lab=vdd}
N 860 1920 860 1950 {lab=vss}
N 820 1800 820 1860 {lab=sp_y}
N 820 1860 820 1920 {lab=sp_y}
N 860 1830 860 1860 {lab=dp}
N 860 1860 860 1890 {lab=dp}
N 860 1770 860 1750 {lab=vdd}
N 860 1950 860 1970 {lab=vss}
N 860 1860 1000 1860 {lab=dp}
N 1000 1860 1100 1860 {lab=dp}
N 700 2100 700 2070 {lab=vdd}
N 700 2220 700 2250 {lab=vss}
N 740 2100 740 2160 {lab=sp_y}
N 740 2160 740 2220 {lab=sp_y}
N 700 2130 700 2160 {lab=sp_z}
N 700 2160 700 2190 {lab=sp_z}
N 700 2070 700 2050 {lab=vdd}
N 700 2250 700 2270 {lab=vss}
N 740 1860 740 2100 {lab=sp_y}
N 260 2130 520 2130 {lab=sp_x}
N 520 2130 520 1860 {lab=sp_x}
N 260 2190 520 2190 {lab=sp_z}
N 520 2190 620 2190 {lab=sp_z}
N 620 2190 700 2190 {lab=sp_z}
N -160 1800 -420 1800 {lab=qb}
N -160 1860 -420 1860 {lab=sn_x}
N -420 1860 -480 1860 {lab=sn_x}
N -480 1860 -520 1860 {lab=sn_x}
N -520 1860 -580 1860 {lab=sn_x}
N -620 1800 -620 1770 {lab=vdd}
N -620 1920 -620 1950 {lab=vss}
N -580 1800 -580 1860 {lab=sn_x}
N -580 1860 -580 1920 {lab=sn_x}
N -620 1830 -620 1860 {lab=sn_y}
N -620 1860 -620 1890 {lab=sn_y}
N -620 1770 -620 1750 {lab=vdd}
N -620 1950 -620 1970 {lab=vss}
N -620 1860 -680 1860 {lab=sn_y}
N -680 1860 -740 1860 {lab=sn_y}
N -740 1860 -820 1860 {lab=sn_y}
N -860 1800 -860 1770 {lab=vdd}
N -860 1920 -860 1950 {lab=vss}
N -820 1800 -820 1860 {lab=sn_y}
N -820 1860 -820 1920 {lab=sn_y}
N -860 1830 -860 1860 {lab=dn}
N -860 1860 -860 1890 {lab=dn}
N -860 1770 -860 1750 {lab=vdd}
N -860 1950 -860 1970 {lab=vss}
N -860 1860 -1000 1860 {lab=dn}
N -1000 1860 -1100 1860 {lab=dn}
N -700 2100 -700 2070 {lab=vdd}
N -700 2220 -700 2250 {lab=vss}
N -740 2100 -740 2160 {lab=sn_y}
N -740 2160 -740 2220 {lab=sn_y}
N -700 2130 -700 2160 {lab=sn_z}
N -700 2160 -700 2190 {lab=sn_z}
N -700 2070 -700 2050 {lab=vdd}
N -700 2250 -700 2270 {lab=vss}
N -740 1860 -740 2100 {lab=sn_y}
N -260 2130 -520 2130 {lab=sn_x}
N -520 2130 -520 1860 {lab=sn_x}
N -260 2190 -520 2190 {lab=sn_z}
N -520 2190 -620 2190 {lab=sn_z}
N -620 2190 -700 2190 {lab=sn_z}
N 960 2100 960 2070 {lab=vdd}
N 960 2220 960 2250 {lab=vss}
N 920 2100 920 2160 {lab=sp_y}
N 920 2160 920 2220 {lab=sp_y}
N 960 2130 960 2160 {lab=dout}
N 960 2160 960 2190 {lab=dout}
N 960 2070 960 2050 {lab=vdd}
N 960 2250 960 2270 {lab=vss}
N 740 2160 920 2160 {lab=sp_y}
N 960 2160 1060 2160 {lab=dout}
N 1060 2160 1140 2160 {lab=dout}
N -800 2560 -720 2560 {lab=clk}
N -680 2500 -680 2470 {lab=vdd}
N -680 2620 -680 2650 {lab=vss}
N -720 2500 -720 2560 {lab=clk}
N -720 2560 -720 2620 {lab=clk}
N -680 2530 -680 2560 {lab=clks_n}
N -680 2560 -680 2590 {lab=clks_n}
N -680 2420 -680 2470 {lab=vdd}
N -680 2650 -680 2700 {lab=vss}
N -680 2560 -620 2560 {lab=clks_n}
N -620 2560 -570 2560 {lab=clks_n}
N -570 2560 -440 2560 {lab=clks_n}
N -400 2500 -400 2470 {lab=vdd}
N -400 2620 -400 2650 {lab=vss}
N -440 2500 -440 2560 {lab=clks_n}
N -440 2560 -440 2620 {lab=clks_n}
N -400 2530 -400 2560 {lab=clks}
N -400 2560 -400 2590 {lab=clks}
N -400 2420 -400 2470 {lab=vdd}
N -400 2650 -400 2700 {lab=vss}
N -400 2560 -340 2560 {lab=clks}
N -340 2560 -290 2560 {lab=clks}
N -290 2560 -160 2560 {lab=clks}
N -120 2500 -120 2470 {lab=vdd}
N -120 2620 -120 2650 {lab=vss}
N -160 2500 -160 2560 {lab=clks}
N -160 2560 -160 2620 {lab=clks}
N -120 2530 -120 2560 {lab=clkd1}
N -120 2560 -120 2590 {lab=clkd1}
N -120 2420 -120 2470 {lab=vdd}
N -120 2650 -120 2700 {lab=vss}
N -120 2560 -60 2560 {lab=clkd1}
N -60 2560 120 2560 {lab=clkd1}
N 160 2500 160 2470 {lab=vdd}
N 160 2620 160 2650 {lab=vss}
N 120 2500 120 2560 {lab=clkd1}
N 120 2560 120 2620 {lab=clkd1}
N 160 2530 160 2560 {lab=clkd2}
N 160 2560 160 2590 {lab=clkd2}
N 160 2420 160 2470 {lab=vdd}
N 160 2650 160 2700 {lab=vss}
N 160 2560 220 2560 {lab=clkd2}
N 220 2560 400 2560 {lab=clkd2}
N 440 2500 440 2470 {lab=vdd}
N 440 2620 440 2650 {lab=vss}
N 400 2500 400 2560 {lab=clkd2}
N 400 2560 400 2620 {lab=clkd2}
N 440 2530 440 2560 {lab=clkd3}
N 440 2560 440 2590 {lab=clkd3}
N 440 2420 440 2470 {lab=vdd}
N 440 2650 440 2700 {lab=vss}
N 440 2560 500 2560 {lab=clkd3}
N 500 2560 680 2560 {lab=clkd3}
N 720 2500 720 2470 {lab=vdd}
N 720 2620 720 2650 {lab=vss}
N 680 2500 680 2560 {lab=clkd3}
N 680 2560 680 2620 {lab=clkd3}
N 720 2530 720 2560 {lab=clkm}
N 720 2560 720 2590 {lab=clkm}
N 720 2420 720 2470 {lab=vdd}
N 720 2650 720 2700 {lab=vss}
N 720 2560 780 2560 {lab=clkm}
N 780 2560 830 2560 {lab=clkm}
N 830 2560 900 2560 {lab=clkm}
N -760 2420 -680 2420 {lab=vdd}
N -680 2420 -400 2420 {lab=vdd}
N -400 2420 -120 2420 {lab=vdd}
N -120 2420 160 2420 {lab=vdd}
N 160 2420 440 2420 {lab=vdd}
N 440 2420 720 2420 {lab=vdd}
N 720 2420 920 2420 {lab=vdd}
N -760 2700 -680 2700 {lab=vss}
N -680 2700 -570 2700 {lab=vss}
N -570 2700 -400 2700 {lab=vss}
N -400 2700 -290 2700 {lab=vss}
N -290 2700 -120 2700 {lab=vss}
N -120 2700 160 2700 {lab=vss}
N 160 2700 440 2700 {lab=vss}
N 440 2700 720 2700 {lab=vss}
N 720 2700 830 2700 {lab=vss}
N 830 2700 920 2700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 330 0 1 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 330 0 0 {name=MB1 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 230 0 0 {name=MI1 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 230 0 1 {name=MI2 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -120 100 0 1 {name=R1 w=0.5u l=24.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=R2 w=0.5u l=24.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 2500 0 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 2620 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 2500 0 0 {name=MC2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 2620 0 0 {name=MC2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 2500 0 0 {name=MC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 2620 0 0 {name=MC3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2500 0 0 {name=MC4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2620 0 0 {name=MC4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2500 0 0 {name=MC5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2620 0 0 {name=MC5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2500 0 0 {name=MC6P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2620 0 0 {name=MC6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 660 0 1 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 660 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 660 0 1 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 660 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 780 0 1 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 810 0 1 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 810 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 900 0 1 {name=MS9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 900 0 0 {name=MS10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 990 0 0 {name=MS11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1280 0 1 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1400 0 1 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1280 0 1 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 1 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 1280 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 1400 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1280 0 0 {name=MB4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1400 0 0 {name=MB4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 1 {name=MQPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1280 0 0 {name=MQPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1400 0 1 {name=MQNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1490 0 0 {name=MQNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 1280 0 0 {name=MQBPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 1280 0 1 {name=MQBPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 1400 0 0 {name=MQBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1490 0 1 {name=MQBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1830 2 1 {name=MTP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1830 0 1 {name=MTP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MLP1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1920 0 0 {name=MLP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2100 0 1 {name=MLP2P l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2220 0 1 {name=MLP2N l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2160 0 0 {name=MTP2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 2160 2 0 {name=MTP2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=MDPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MDPN l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 1830 2 0 {name=MTN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1830 0 0 {name=MTN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1800 0 1 {name=MLN1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1920 0 1 {name=MLN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 2100 0 0 {name=MLN2P l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 2220 0 0 {name=MLN2N l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 2160 0 1 {name=MTN2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 2160 2 1 {name=MTN2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 1800 0 1 {name=MDNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 1920 0 1 {name=MDNN l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2100 0 0 {name=MDOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2220 0 0 {name=MDON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 300 160 0 1 {name=l2 lab=ap}
C {lab_pin.sym} -120 230 0 1 {name=l4 lab=vss}
C {lab_wire.sym} -300 160 0 0 {name=l5 lab=an}
C {lab_wire.sym} 60 300 0 1 {name=l7 lab=ptail}
C {lab_pin.sym} 120 780 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 900 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 360 660 0 1 {name=l10 lab=clkm}
C {lab_pin.sym} 320 750 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 360 810 0 1 {name=l12 lab=clkm}
C {lab_wire.sym} 150 840 0 1 {name=l13 lab=sa_dn}
C {lab_wire.sym} 700 690 0 1 {name=l14 lab=sa_on}
C {lab_pin.sym} -120 780 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -120 900 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -360 660 0 0 {name=l17 lab=clkm}
C {lab_pin.sym} -320 750 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -360 810 0 0 {name=l19 lab=clkm}
C {lab_wire.sym} -150 840 0 0 {name=l20 lab=sa_dp}
C {lab_wire.sym} -700 690 0 0 {name=l21 lab=sa_op}
C {lab_pin.sym} -40 990 0 0 {name=l22 lab=clkm}
C {lab_wire.sym} 60 960 0 1 {name=l23 lab=sa_tail}
C {lab_pin.sym} -400 560 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -140 1080 0 0 {name=l25 lab=vss}
C {lab_wire.sym} 680 1340 0 0 {name=l26 lab=set}
C {lab_wire.sym} 480 1340 0 0 {name=l27 lab=set_n}
C {lab_pin.sym} 340 1400 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 420 1445 0 1 {name=l29 lab=q_mid}
C {lab_pin.sym} 800 1560 0 1 {name=l30 lab=vss}
C {lab_wire.sym} 160 1620 0 1 {name=l32 lab=q}
C {lab_wire.sym} -680 1340 0 1 {name=l33 lab=reset}
C {lab_wire.sym} -480 1340 0 1 {name=l34 lab=reset_n}
C {lab_pin.sym} -340 1400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -420 1445 0 0 {name=l36 lab=qb_mid}
C {lab_pin.sym} -800 1560 0 0 {name=l37 lab=vss}
C {lab_wire.sym} -160 1620 0 0 {name=l39 lab=qb}
C {lab_pin.sym} -800 1200 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 160 1830 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 120 1830 0 0 {name=l42 lab=clks_n}
C {lab_pin.sym} 420 1830 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 460 1830 0 1 {name=l44 lab=clks}
C {lab_wire.sym} 480 1860 0 1 {name=l45 lab=sp_x}
C {lab_pin.sym} 620 1750 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 1970 0 0 {name=l47 lab=vss}
C {lab_wire.sym} 680 1860 0 1 {name=l48 lab=sp_y}
C {lab_pin.sym} 860 1750 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 860 1970 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 700 2050 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 700 2270 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 260 2160 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 220 2160 0 0 {name=l55 lab=clks}
C {lab_pin.sym} 520 2160 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 560 2160 0 1 {name=l57 lab=clks_n}
C {lab_wire.sym} 620 2190 0 1 {name=l58 lab=sp_z}
C {lab_pin.sym} -160 1830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -120 1830 0 1 {name=l60 lab=clks_n}
C {lab_pin.sym} -420 1830 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -460 1830 0 0 {name=l62 lab=clks}
C {lab_wire.sym} -480 1860 0 0 {name=l63 lab=sn_x}
C {lab_pin.sym} -620 1750 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -620 1970 0 1 {name=l65 lab=vss}
C {lab_wire.sym} -680 1860 0 0 {name=l66 lab=sn_y}
C {lab_pin.sym} -860 1750 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -860 1970 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -700 2050 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -700 2270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -260 2160 0 0 {name=l72 lab=vss}
C {lab_pin.sym} -220 2160 0 1 {name=l73 lab=clks}
C {lab_pin.sym} -520 2160 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -560 2160 0 0 {name=l75 lab=clks_n}
C {lab_wire.sym} -620 2190 0 0 {name=l76 lab=sn_z}
C {lab_pin.sym} 960 2050 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 960 2270 0 0 {name=l78 lab=vss}
C {lab_wire.sym} -620 2560 0 1 {name=l80 lab=clks_n}
C {lab_wire.sym} -340 2560 0 1 {name=l81 lab=clks}
C {lab_wire.sym} -60 2560 0 1 {name=l82 lab=clkd1}
C {lab_wire.sym} 220 2560 0 1 {name=l83 lab=clkd2}
C {lab_wire.sym} 500 2560 0 1 {name=l84 lab=clkd3}
C {lab_wire.sym} 780 2560 0 1 {name=l85 lab=clkm}
C {lab_pin.sym} -760 2420 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} -760 2700 0 0 {name=l87 lab=vss}
N 120 960 180 960 {lab=sa_tail}
N 180 960 180 990 {lab=sa_tail}
N 180 1020 180 1050 {lab=vss}
N 180 1050 180 1080 {lab=vss}
N 140 1080 180 1080 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1020 0 0 {name=MS12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1020 0 0 {name=l400 lab=ib}
T {bleeder, 40 nA from ib:
holds the tail while
the latch precharges} 200 1010 0 0 0.2 0.2 {}
N 340 1445 420 1445 {lab=q_mid}
N 420 1445 420 1460 {lab=q_mid}
N 420 1490 420 1520 {lab=vss}
N 420 1520 420 1560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1490 0 0 {name=MQNC l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1490 0 0 {name=l401 lab=ib}
N -340 1445 -420 1445 {lab=qb_mid}
N -420 1445 -420 1460 {lab=qb_mid}
N -420 1490 -420 1520 {lab=vss}
N -420 1520 -420 1560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1490 0 1 {name=MQBNC l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1490 0 1 {name=l402 lab=ib}
T {bleeders, 40 nA: hold the
stack nodes while the
lower device is off} 440 1500 0 0 0.2 0.2 {}
