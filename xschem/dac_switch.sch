v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switch.sch  NRZ current-steering switch pair} -300 -320 0 0 0.4 0.4 {}
T {Minimum length keeps the gate charge small, so the current midpoint follows the driver edge.
A 4 um width keeps the tail node above 0.44 V at ss_cold, where 1 um left the degenerated sink in triode and 6% of the DAC1 current short.} -300 -280 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=outp}
C {iopin.sym} 200 -120 0 0 {name=p2 lab=outn}
C {ipin.sym} -240 0 0 0 {name=p3 lab=gp}
C {ipin.sym} 240 0 0 1 {name=p4 lab=gn}
C {iopin.sym} -80 200 0 1 {name=p5 lab=tail}
C {iopin.sym} 160 240 0 0 {name=p6 lab=vss}
T {minimum L for a small gate charge,
4u for tail room at ss_cold} -300 105 0 0 0.2 0.2 {}
N -120 -30 -120 -120 {lab=outp}
N -120 -120 -200 -120 {lab=outp}
N 120 -30 120 -120 {lab=outn}
N 120 -120 200 -120 {lab=outn}
N -160 0 -240 0 {lab=gp}
N 160 0 240 0 {lab=gn}
N -120 30 -120 80 {lab=tail}
N -120 80 0 80 {lab=tail}
N 0 80 120 80 {lab=tail}
N 120 80 120 30 {lab=tail}
N 0 80 0 130 {lab=tail}
N 0 130 0 200 {lab=tail}
N 0 200 -80 200 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 1 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=vss}
