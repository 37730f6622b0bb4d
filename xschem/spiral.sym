v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist inductor2 w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
spiceprefix=x
w=2u
s=2.1u
d=15.48u
nr_r=1"
}
V {}
S {}
E {}
L 4 0 -30 0 -25 {}
L 4 0 25 0 30 {}
L 4 12.5 30 30 30 {}
L 4 12.5 25 12.5 35 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout}
B 5 27.5 27.5 32.5 32.5 {name=sub dir=inout}
A 4 0 -18.75 6.25 270 180 {}
A 4 0 -6.25 6.25 270 180 {}
A 4 0 6.25 6.25 270 180 {}
A 4 0 18.75 6.25 270 180 {}
T {@name} 15 -37.5 0 0 0.2 0.2 {}
T {w=@w
s=@s
d=@d
nr_r=@nr_r} 15 -22.5 0 0 0.15 0.15 {layer=13}
T {LA} -5 -40 0 1 0.15 0.15 {layer=7}
T {LB} -5 32.5 0 1 0.15 0.15 {layer=7}
T {sub} 32.5 32.5 0 0 0.15 0.15 {layer=7}
