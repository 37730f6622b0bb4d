* qaf, written by xschem from xschem/qaf.sch
.subckt qaf inp inn ip in qp qn vss
*.PININFO qp:B ip:B in:B qn:B inp:B inn:B vss:B
xLP inp q1_p vss inductor2 w=6.3u s=2.1u d=77.89u nr_r=2
XRAUXP q1_p qp vss rppd w=22.74e-6 l=2e-6 b=0
XRP q1_p ip vss rppd w=2.05e-6 l=2e-6 b=0
XCP ip inn cap_cmim w=13.56e-6 l=13.56e-6
XCN in inp cap_cmim w=19.46e-6 l=19.46e-6
XRN q1_n in vss rppd w=2.05e-6 l=2e-6 b=0
XRAUXN q1_n qn vss rppd w=22.74e-6 l=2e-6 b=0
xLN inn q1_n vss inductor2 w=11.2u s=2.1u d=59.18u nr_r=1
.ends
