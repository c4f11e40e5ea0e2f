Ideal LC tank with a cubic negative conductance
* 220 nH and 2.594 pF resonate at 210.7 MHz; the cubic term holds 0.3 V peak.
.param l=220n c=2.594p r=10k
.param g1=1.5e-4 g3=7.407e-4
l1 t 0 {l}
c1 t 0 {c}
r1 t 0 {r}
bneg t 0 i = -g1*v(t) + g3*v(t)*v(t)*v(t)
ikick 0 t pwl(KICKS)
.ic v(t)=0.3
.control
set wr_singlescale
set wr_vecnames
tran 50p 5.6u 0 10p uic
linearize v(t)
wrdata OUTPUT v(t)
.endc
.end
