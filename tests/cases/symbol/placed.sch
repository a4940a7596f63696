v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -120 0 -160 {lab=VDD}
N 0 140 0 180 {lab=VSS}
N -120 -60 -160 -60 {lab=EN}
N -120 -20 -160 -20 {lab=TRIM0}
N -120 0 -160 0 {lab=TRIM1}
N -120 20 -160 20 {lab=TRIM2}
N -120 40 -160 40 {lab=TRIM3}
N -120 60 -160 60 {lab=TRIM4}
N -120 80 -160 80 {lab=TRIM5}
N 120 0 160 0 {lab=VREF}
C {cockcrowref.sym} 0 0 0 0 {name=Xref}
C {iopin.sym} 0 -160 3 0 {name=p1 lab=VDD}
C {iopin.sym} 0 180 1 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -160 -20 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -160 0 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -160 20 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -160 40 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -160 60 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -160 80 0 0 {name=p9 lab=TRIM5}
C {opin.sym} 160 0 0 0 {name=p10 lab=VREF}
