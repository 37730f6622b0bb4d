* two spirals in series between in and out, a cap_cmim at the middle
.subckt pair in out vss
xL1 in mid vss inductor2 w=8u s=2.1u d=66u nr_r=1
xL2 mid out vss inductor2 w=6u s=2.1u d=60u nr_r=2
xC1 mid vss cap_cmim w=10u l=10u
.ends
