* summing-node common mode of the double-sampling integrator, ideal switches and OTA
* the OTA holds its outputs' common mode at vcm and nothing else, as the CMFB does

.param vcm=1.5 c1=2.23p cfb=11.2p
.model sw sw vt=1.5 vh=0.1 ron=50 roff=1e12

vcm vcm 0 {vcm}
vinp inp 0 {cmin}
vinn inn 0 {cmin}
vrefp refp 0 {cmref}
vrefn refn 0 {cmref}
* phases at 5 MHz, non-overlapping
vphi1 phi1 0 pulse(0 3 0 1n 1n 95n 200n)
vphi2 phi2 0 pulse(0 3 100n 1n 1n 95n 200n)

* one side, C1 samples on phi1 and transfers on phi2, C2 the other way round
.subckt side in ref x out vcm phi1 phi2
s1b in b1 phi1 0 sw
s1t t1 vcm phi1 0 sw
s1r ref b1 phi2 0 sw
s1x t1 x phi2 0 sw
s2b in b2 phi2 0 sw
s2t t2 vcm phi2 0 sw
s2r ref b2 phi1 0 sw
s2x t2 x phi1 0 sw
c1 b1 t1 {c1}
c2 b2 t2 {c1}
cfb x out {cfb}
.ends

xp inp refp xp outp vcm phi1 phi2 side
xn inn refn xn outn vcm phi1 phi2 side
eop outp vcm xn xp 5000
eon outn vcm xp xn 5000
.option rshunt=1e15
.tran 1n 10u
.control
run
meas tran xp_end avg v(xp) from=9.6u to=10u
meas tran xn_end avg v(xn) from=9.6u to=10u
meas tran xp_2us find v(xp) at=2u
.endc
