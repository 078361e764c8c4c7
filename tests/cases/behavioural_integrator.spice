* behavioural stand-in of the integrator: ideal switches, ideal capacitors and a VCVS for the OTA
.model bench_switch sw vt=1.65 vh=0.1 ron=250 roff=1e12
.subckt integrator inp inn refp refn outp outn vcm vcmx ibias phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd vss
c1p c1pt c1pb 1.8p
s1p_in c1pb inp phi1 vss bench_switch
s1p_cm c1pt vcmx phi1e vss bench_switch
s1p_ref c1pb refp phi2 vss bench_switch
s1p_x c1pt xp phi2e vss bench_switch
c2p c2pt c2pb 1.8p
s2p_in c2pb inp phi2 vss bench_switch
s2p_cm c2pt vcmx phi2e vss bench_switch
s2p_ref c2pb refp phi1 vss bench_switch
s2p_x c2pt xp phi1e vss bench_switch
c1n c1nt c1nb 1.8p
s1n_in c1nb inn phi1 vss bench_switch
s1n_cm c1nt vcmx phi1e vss bench_switch
s1n_ref c1nb refn phi2 vss bench_switch
s1n_x c1nt xn phi2e vss bench_switch
c2n c2nt c2nb 1.8p
s2n_in c2nb inn phi2 vss bench_switch
s2n_cm c2nt vcmx phi2e vss bench_switch
s2n_ref c2nb refn phi1 vss bench_switch
s2n_x c2nt xn phi1e vss bench_switch
cfbp xp outp 9p
cfbn xn outn 9p
eoutp outp vcm xn xp 500
eoutn outn vcm xp xn 500
* the nodes that the bench's .ic names, and a load for the bias current
rcmc cmc vss 1meg
rbias ibias vss 100k
.ends integrator
