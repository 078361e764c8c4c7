* Settling of the first integrator: 1 V and 1.7 V differential steps of (u - y), rising and falling

.param vcm = 1.5          $ design.vcm_v
.param vcmx = 0.7         $ ota.vcmx_v
.param a1 = 0.2           $ caparray c1p units / cfbp units
.param vref = 1           $ design.vref_v
.param full = 0.7         $ design.full_scale, of vref
.param cl = 1.5p          $ ota.bench.cl_f
* The rows of our own set cm_shift, which signoff writes in place of the braces; the locked rows run at 0.
.param cm_shift = 0
.param shift = {cm_shift}
.param cm_in = {vcm + shift}
.param cm_ref = {vcm - shift}
.param x_target = {vcmx + cm_ref - cm_in}
.param out_start = {-a1 * (1 + full) * vref / 2}
.param cmc_start = {vdd - 1.33}

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vcm vcm 0 {vcm}
vcmx vcmx 0 {vcmx}

* eight phases, 1 ns edges, 3 ns between a phase's fall and the other's rise, early phases 3 ns ahead
vphi1 phi1 0 pulse({vdd} 0 97n 1n 1n 102n 200n)
vphi1b phi1b 0 pulse(0 {vdd} 97n 1n 1n 102n 200n)
vphi1e phi1e 0 pulse({vdd} 0 94n 1n 1n 105n 200n)
vphi1eb phi1eb 0 pulse(0 {vdd} 94n 1n 1n 105n 200n)
vphi2 phi2 0 pulse(0 {vdd} 100n 1n 1n 96n 200n)
vphi2b phi2b 0 pulse({vdd} 0 100n 1n 1n 96n 200n)
vphi2e phi2e 0 pulse(0 {vdd} 100n 1n 1n 93n 200n)
vphi2eb phi2eb 0 pulse({vdd} 0 100n 1n 1n 93n 200n)

* The reference takes the opposite sign on every phase. The input is zero until phase 4 samples full
* scale, so the transfers of phases 1 to 4 are 1 V steps of alternate sign and those of 5 and 6 are 1.7 V.
vrefp refp 0 pulse({cm_ref + vref/2} {cm_ref - vref/2} 98.5n 1n 1n 99n 200n)
vrefn refn 0 pulse({cm_ref - vref/2} {cm_ref + vref/2} 98.5n 1n 1n 99n 200n)
vinp inp 0 pwl(0 {cm_in} 398.5n {cm_in} 399.5n {cm_in + full*vref/2} 498.5n {cm_in + full*vref/2}
+ 499.5n {cm_in - full*vref/2} 598.5n {cm_in - full*vref/2} 599.5n {cm_in})
vinn inn 0 pwl(0 {cm_in} 398.5n {cm_in} 399.5n {cm_in - full*vref/2} 498.5n {cm_in - full*vref/2}
+ 499.5n {cm_in + full*vref/2} 598.5n {cm_in + full*vref/2} 599.5n {cm_in})

xdut inp inn refp refn outp outn vcm vcmx ibias phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd 0 integrator

* next stage
clp outp 0 {cl}
cln outn 0 {cl}

* The summing nodes and the CMFB's node have no DC path, so the run starts from the charge-balance
* point, with the output at the low level of the steps.
.ic v(xdut.xp)={x_target} v(xdut.xn)={x_target} v(outp)={vcm + out_start/2} v(outn)={vcm - out_start/2}
+ v(xdut.cmc)={cmc_start}

.csparam vcm_v = {vcm}
.csparam x_target_v = {x_target}
* A 10 ns step limit moved the settling times by 0.05 ns from 1 ns at ss_3v0 and saved a fifth of
* the points; a looser reltol moved them by up to 0.8 ns.
.options reltol=1e-5
.control
tran 0.1n 700n 0 10n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata settling.data vod vocm xcm idd
print vcm_v x_target_v
.endc
.end
