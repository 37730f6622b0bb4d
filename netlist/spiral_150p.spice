* spiral_150p, written by xschem from xschem/spiral_150p.sch
.subckt spiral_150p LA LB vss
*.PININFO LA:B LB:B vss:B
xL1 LA LB vss inductor2 w=8u s=2.1u d=66u nr_r=1
.ends
