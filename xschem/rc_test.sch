v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -80 0 -30 {lab=r_a}
N 0 30 0 80 {lab=r_b}
N 200 -80 200 -30 {lab=c_top}
N 200 30 200 80 {lab=c_bot}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=6e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=10e-6
l=10e-6
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=r_a}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=r_b}
C {devices/iopin.sym} 200 -80 0 0 {name=p3 lab=c_top}
C {devices/iopin.sym} 200 80 0 0 {name=p4 lab=c_bot}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vss}
