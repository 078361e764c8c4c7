* Clocked noise transient of the first integrator, kT/C and the transfer noise injected with trnoise

.param vcm = 1.5          $ design.vcm_v
.param vcmx = 0.7         $ ota.vcmx_v
.param vref = 1           $ design.vref_v
.param cl = 1.5p          $ ota.bench.cl_f
* The bench script writes in the rms of each source, the number of quiet phases and the CMFB node's
* start, the control voltage of the static phases' transfer fixture. The SC CMFB's capacitors divide
* an error of that start by about 5 onto the output common mode, and vdd - 1.33 V, as in the
* settling bench, put it 122 mV off vcm at the end of the first phase at ss_3v0.
.param sigma_in = 47u
.param sigma_ref = 54u
.param phases = 40
.param cmc_start = 1.97
.param step_max = 20n
.param x_target = {vcmx}

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vcm vcm 0 {vcm}
vcmx vcmx 0 {vcmx}

* The settling bench's clocks, 5.5 ns later, so that phi1e and phi2e fall through 50% at every multiple
* of 100 ns, where trnoise takes its new values. Phase k ends at k * 100 ns.
vphi1 phi1 0 pulse({vdd} 0 102.5n 1n 1n 102n 200n)
vphi1b phi1b 0 pulse(0 {vdd} 102.5n 1n 1n 102n 200n)
vphi1e phi1e 0 pulse({vdd} 0 99.5n 1n 1n 105n 200n)
vphi1eb phi1eb 0 pulse(0 {vdd} 99.5n 1n 1n 105n 200n)
vphi2 phi2 0 pulse(0 {vdd} 105.5n 1n 1n 96n 200n)
vphi2b phi2b 0 pulse({vdd} 0 105.5n 1n 1n 96n 200n)
vphi2e phi2e 0 pulse(0 {vdd} 105.5n 1n 1n 93n 200n)
vphi2eb phi2eb 0 pulse({vdd} 0 105.5n 1n 1n 93n 200n)

* The input stays at vcm. The reference gives (u - y) = 0, +1, -1, -1, +1 V in phases 1 to 5 and 0
* after that, changed in the gap between the bottom plates opening and the next phase. Phase 6 lets
* the last step settle, and the quiet phases follow.
*   phase   1    2    3    4    5    6    7 ...
*   path    C2   C1   C2   C1   C2   C1   C2 ...
*   u - y   0    +1   -1   -1   +1   0    0
vinp inps 0 {vcm}
vinn inns 0 {vcm}
vrefp refps 0 pwl(0 {vcm} 104n {vcm} 105n {vcm - vref/2} 204n {vcm - vref/2} 205n {vcm + vref/2}
+ 404n {vcm + vref/2} 405n {vcm - vref/2} 504n {vcm - vref/2} 505n {vcm})
vrefn refns 0 pwl(0 {vcm} 104n {vcm} 105n {vcm + vref/2} 204n {vcm + vref/2} 205n {vcm - vref/2}
+ 404n {vcm - vref/2} 405n {vcm + vref/2} 504n {vcm + vref/2} 505n {vcm})

* Each input and reference is its source plus a trnoise voltage. A trnoise source in series with
* another voltage source ended the run with "timestep too small" when the bottom plates opened, so
* the sum is taken by a behavioural source.
vnoise_inp noise_inp 0 dc 0 trnoise({sigma_in} 100n 0 0)
vnoise_inn noise_inn 0 dc 0 trnoise({sigma_in} 100n 0 0)
vnoise_refp noise_refp 0 dc 0 trnoise({sigma_ref} 100n 0 0)
vnoise_refn noise_refn 0 dc 0 trnoise({sigma_ref} 100n 0 0)
binp inp 0 v = v(inps) + v(noise_inp)
binn inn 0 v = v(inns) + v(noise_inn)
brefp refp 0 v = v(refps) + v(noise_refp)
brefn refn 0 v = v(refns) + v(noise_refn)

xdut inp inn refp refn outp outn vcm vcmx ibias phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd 0 integrator

* next stage
clp outp 0 {cl}
cln outn 0 {cl}

* charge-balance point, with the output at zero
.ic v(xdut.xp)={x_target} v(xdut.xn)={x_target} v(outp)={vcm} v(outn)={vcm} v(xdut.cmc)={cmc_start}

.csparam vcm_v = {vcm}
.csparam x_target_v = {x_target}
.csparam stop_s = {(phases + 6) * 100n + 10n}
.csparam step_max_s = {step_max}
.options reltol=1e-3
.control
tran 1n $&stop_s 0 $&step_max_s
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let n_inp = v(noise_inp)
let n_inn = v(noise_inn)
let n_refp = v(noise_refp)
let n_refn = v(noise_refn)
set wr_singlescale
set wr_vecnames
wrdata noise.data vod vocm xcm n_inp n_inn n_refp n_refn
print vcm_v x_target_v
.endc
.end
