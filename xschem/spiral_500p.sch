v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -80 0 -80 {lab=LA}
N 0 -80 0 -30 {lab=LA}
N -60 80 0 80 {lab=LB}
N 0 30 0 80 {lab=LB}
N 30 30 30 110 {lab=vss}
N 30 110 100 110 {lab=vss}
C {spiral.sym} 0 0 0 0 {name=L1
spiceprefix=x
w=6u
s=2.1u
d=60u
nr_r=2}
C {devices/iopin.sym} -60 -80 0 1 {name=p1 lab=LA sim_pinnumber=1}
C {devices/iopin.sym} -60 80 0 1 {name=p2 lab=LB sim_pinnumber=2}
C {devices/iopin.sym} 100 110 0 0 {name=p3 lab=vss sim_pinnumber=3}
