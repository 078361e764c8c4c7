* OTA output swing: incremental differential gain against the differential output, in the integration-phase network

.param vcm = 1.5          $ ota.bench.vcm_v
.param vcmx = 0.7         $ ota.bench.vcmx_v
.param cp_extra = 692f   $ ota.bench.cp_extra_f
.param ccm = 0.3p         $ ota.bench.ccm_f
.param r_switch = 220     $ ota.bench.r_switch_ohm
.param cl = 1.5p          $ ota.bench.cl_f

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vcm cm 0 {vcm}
vcmx cmx 0 {vcmx}

* OTA
xota xn xp outp outn cmc cmref ibias vdd 0 ota

* capacitor array: C1 integrating, C2 sampling, CFB from summing node to output
xcap c1pt c1pb c2pt c2pb xp outp c1nt c1nb c2nt c2nb xn outn 0 caparray
rc1pt c1pt xp {r_switch}
rc1pb c1pb refp {r_switch}
rc2pt c2pt cmx {r_switch}
rc2pb c2pb cm {r_switch}
rc1nt c1nt xn {r_switch}
rc1nb c1nb refn {r_switch}
rc2nt c2nt cmx {r_switch}
rc2nb c2nb cm {r_switch}
vrefp refp 0 dc {vcm} ac 0
vrefn refn 0 dc {vcm} ac 0

* switches and wiring at the summing nodes
cpxp xp 0 {cp_extra}
cpxn xn 0 {cp_extra}

* next stage and the CMFB capacitors
clp outp 0 {cl}
cln outn 0 {cl}
ccmp outp cmc {ccm}
ccmn outn cmc {ccm}

* bench CMFB
bcmfb cmc 0 v = v(cmref) + (v(outp) + v(outn))/2 - v(cm)

* DC servo of the summing nodes
* The servo drives the summing nodes through 1 ohm, which carries no DC current, so at every point of a
* slow ramp it holds vod at target A / (1 + A). A 0 V source in place of the resistor kept dynamic gmin
* stepping from converging on the extracted OTA, and source stepping then took two minutes.
* xp is the OTA's inn, so a rising vod raises xp to keep the feedback negative.
vtarget target 0 pwl(0 0 0.25 -2.4 2.25 2.4 2.5 0)
bservop servop 0 v = v(cmx) + (v(outp) - v(outn) - v(target))/2
bservon servon 0 v = v(cmx) - (v(outp) - v(outn) - v(target))/2
rservop xp servop 1
rservon xn servon 1

.control
* The target runs down to -2.4 V, up to +2.4 V and back to zero. Each point starts from the one before,
* so only the first operating point is solved from scratch, and the figures come from the rising leg.
* The ramp is quasi-static: on the rising leg (2.4 V/s) the capacitors draw tens of picoamperes.
* The rising leg takes 12.5 mV a step. At 50 mV the error that Newton leaves within the default
* tolerances raised the gain just outside the band by up to 0.6 dB and the swing by 0.4%, and
* reltol = 1e-6 in its place slowed the extracted run from under a minute to over ten.
* Gear integration, because trapezoidal steps this long ring from point to point.
option method=gear
tran 5.20833333m 2.5 0 5.20833333m

set wr_singlescale
set wr_vecnames
let vod = v(outp) - v(outn)
let vid = v(xn) - v(xp)
let setpoint = v(target)
wrdata swing.data vod vid setpoint
let rows = length(time)
echo swing_rows $&rows

* operating point at the last point, back at zero output
let last = rows - 1
let vocm = (v(outp)[last] + v(outn)[last])/2
let vcm_ref = v(cm)[last]
let vcmx_ref = v(cmx)[last]
let sum_p = v(xp)[last]
let sum_n = v(xn)[last]
print vocm vcm_ref vcmx_ref sum_p sum_n
show m : vgs vds vdsat
.endc
.end
