* Path gain mismatch of the first integrator: transfers of a DC input through C1 and C2 in turn

.param vcm = 1.5          $ design.vcm_v
.param vcmx = 0.7         $ ota.vcmx_v
.param a1 = 0.2           $ caparray c1p units / cfbp units
.param vref = 1           $ design.vref_v
.param cl = 1.5p          $ ota.bench.cl_f
.param x_target = {vcmx}
.param cmc_start = {vdd - 1.33}

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vcm vcm 0 {vcm}
vcmx vcmx 0 {vcmx}

* The run starts 10 ns before C1's sampling phase ends, so the operating point holds C1 sampled and
* C2 just transferred, and every phase of the record is a whole transfer: C1 in 16 to 110 ns, C2 in
* 116 to 210 ns, and so on. Edges and non-overlap as in the settling bench.
vphi1 phi1 0 pulse({vdd} 0 13n 1n 1n 102n 200n)
vphi1b phi1b 0 pulse(0 {vdd} 13n 1n 1n 102n 200n)
vphi1e phi1e 0 pulse({vdd} 0 10n 1n 1n 105n 200n)
vphi1eb phi1eb 0 pulse(0 {vdd} 10n 1n 1n 105n 200n)
vphi2 phi2 0 pulse(0 {vdd} 16n 1n 1n 96n 200n)
vphi2b phi2b 0 pulse({vdd} 0 16n 1n 1n 96n 200n)
vphi2e phi2e 0 pulse(0 {vdd} 16n 1n 1n 93n 200n)
vphi2eb phi2eb 0 pulse({vdd} 0 16n 1n 1n 93n 200n)

* The input is zero and (u - y) is +1, -1 or 0 V, changed in the gap before each phase, so the output
* toggles between -0.1 and +0.1 V. Phase 1 is the warm-up. The zero step of phase 4 swaps the paths'
* directions, so each path moves both ways over the same range and its offset drops out of its gain.
*   phase   1    2    3    4    5    6    7
*   path    C1   C2   C1   C2   C1   C2   C1
*   u - y   -1   +1   -1   0    +1   -1   +1
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vrefp refp 0 pwl(0 {vcm + vref/2} 114.5n {vcm + vref/2} 115.5n {vcm - vref/2} 214.5n {vcm - vref/2}
+ 215.5n {vcm + vref/2} 314.5n {vcm + vref/2} 315.5n {vcm} 414.5n {vcm} 415.5n {vcm - vref/2}
+ 514.5n {vcm - vref/2} 515.5n {vcm + vref/2} 614.5n {vcm + vref/2} 615.5n {vcm - vref/2})
vrefn refn 0 pwl(0 {vcm - vref/2} 114.5n {vcm - vref/2} 115.5n {vcm + vref/2} 214.5n {vcm + vref/2}
+ 215.5n {vcm - vref/2} 314.5n {vcm - vref/2} 315.5n {vcm} 414.5n {vcm} 415.5n {vcm + vref/2}
+ 514.5n {vcm + vref/2} 515.5n {vcm - vref/2} 614.5n {vcm - vref/2} 615.5n {vcm + vref/2})

xdut inp inn refp refn outp outn vcm vcmx ibias phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd 0 integrator

* next stage
clp outp 0 {cl}
cln outn 0 {cl}

* charge-balance point, with the output at the top of its toggle
.ic v(xdut.xp)={x_target} v(xdut.xn)={x_target} v(outp)={vcm + a1 * vref / 4} v(outn)={vcm - a1 * vref / 4}
+ v(xdut.cmc)={cmc_start}

.csparam vcm_v = {vcm}
.csparam x_target_v = {x_target}
.csparam vref_v = {vref}
.csparam a1_v = {a1}
* The increments must resolve 20 uV on 0.2 V, which the default tolerances do not. A matched
* schematic reads delta of -1.1e-5 at reltol 1e-5 and 1e-6, -0.9e-5 here and -2.9e-4 at the default.
.options reltol=1e-4 abstol=1e-14 vntol=1e-8
.control
tran 1n 710n 0 10n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let xcm = (v(xdut.xp) + v(xdut.xn))/2
set wr_singlescale
set wr_vecnames
wrdata delta.data vod vocm xcm
print vcm_v x_target_v vref_v a1_v
.endc
.end
