v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {no_such_symbol.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=a}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
