* a spiral from in to mid, an rppd from mid to out, a cap_cmim from mid to vss
.subckt pair in out vss
xL1 in mid vss inductor2 w=8u s=2.1u d=66u nr_r=1
XR1 mid out vss rppd w=3.25e-6 l=2e-6 b=0
XC1 mid vss cap_cmim w=10e-6 l=10e-6
.ends
