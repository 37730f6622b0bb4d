* pair, written by layout/pex_netlist.py from Magic's extraction of its cut layout
.subckt pair in out vss
X0 L1_LB m5_10_20_ cap_cmim l=10u w=10u
* Magic gives 4.2f from in to vss, of which the spiral metal's own 3.9f is left out
C0 in vss 0.3f
* Magic gives 4.2f from L1_LB to vss, less than the spiral metal's own 5f, so none of it remains
* Magic gives 6.7f from out to vss, of which the spiral metal's own 5.2f is left out
C2 out vss 1.5f
* L1 w=8u s=2.1u d=66u nr_r=1: Magic gives the spiral alone LA 3.9f and LB 2.6f to the substrate and 0f between them, the model's Cox is 2.5f a side
xL1 in L1_LB vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1
CoxL1_LA in L1_LA_sub 2.5f
CsiL1_LA L1_LA_sub vss 1.5f
RsiL1_LA L1_LA_sub vss 20000
CoxL1_LB L1_LB L1_LB_sub 2.5f
CsiL1_LB L1_LB_sub vss 1.5f
RsiL1_LB L1_LB_sub vss 20000
* L2 w=6u s=2.1u d=60u nr_r=2: Magic gives the spiral alone LA 2.4f and LB 5.2f to the substrate and 0f between them, the model's Cox is 2f a side
xL2 L1_LB out vss inductor2 w=6u s=2.1u d=60u nr_r=2 postsim=1
CoxL2_LA L1_LB L2_LA_sub 2f
CsiL2_LA L2_LA_sub vss 1.25f
RsiL2_LA L2_LA_sub vss 16000
CoxL2_LB out L2_LB_sub 2f
CsiL2_LB L2_LB_sub vss 1.25f
RsiL2_LB L2_LB_sub vss 16000
.ends pair
