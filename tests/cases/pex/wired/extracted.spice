* pair, written by layout/pex_netlist.py from Magic's extraction of its cut layout
.subckt pair in out vss
X0 L1_LB vss cap_cmim l=10u w=10u
X1 out L1_LB vss rppd l=2u w=3.25u
C0 in L1_LB 0.5f
* Magic gives 20f from L1_LB to vss, of which the spiral metal's own 12.5f is left out
C1 L1_LB vss 7.5f
C2 out vss 3f
* L1 w=8u s=2.1u d=66u nr_r=1: Magic gives the spiral alone LA 12.5f and LB 12.5f to the substrate and 2.85f between them, the model's Cox is 12.2419f a side
xL1 in L1_LB vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1
CoxL1_LA in L1_LA_sub 12.2419f
CsiL1_LA L1_LA_sub vss 7.97935f
RsiL1_LA L1_LA_sub vss 6602.35
CoxL1_LB L1_LB L1_LB_sub 12.2419f
CsiL1_LB L1_LB_sub vss 7.97935f
RsiL1_LB L1_LB_sub vss 6602.35
.ends pair
