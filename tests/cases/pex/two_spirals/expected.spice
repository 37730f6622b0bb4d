* pair, written by layout/pex_netlist.py from Magic's extraction of its cut layout
.subckt pair in out vss
X0 L1_LB m5_10_20_ cap_cmim l=10u w=10u
C0 in vss 4.2f
C1 L1_LB vss 4.2f
C2 out vss 6.7f
xL1 in L1_LB vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1
xL2 L1_LB out vss inductor2 w=6u s=2.1u d=60u nr_r=2 postsim=1
.ends pair
