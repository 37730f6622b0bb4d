* spiral_500p, written by xschem from xschem/spiral_500p.sch
.subckt spiral_500p LA LB vss
*.PININFO LA:B LB:B vss:B
xL1 LA LB vss inductor2 w=6u s=2.1u d=60u nr_r=2
.ends
