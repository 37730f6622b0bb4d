* rc_test, written by xschem from xschem/rc_test.sch
.subckt rc_test r_a r_b c_top c_bot vss
*.PININFO r_a:B r_b:B c_top:B c_bot:B vss:B
XR1 r_a r_b vss rppd w=6e-6 l=2e-6 b=0
XC1 c_top c_bot cap_cmim w=10e-6 l=10e-6
.ends
