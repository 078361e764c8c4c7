* OTA output swing, reference: incremental gain from an AC point at every 0.05 V of the servo target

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
* The inductors close the servo at DC only; above a few hertz the capacitors alone close the loop.
* xp is the OTA's inn, so a rising vod raises xp to keep the feedback negative.
vtarget target 0 dc 0
bservop servop 0 v = v(cmx) + (v(outp) - v(outn) - v(target))/2
bservon servon 0 v = v(cmx) - (v(outp) - v(outn) - v(target))/2
lservop xp servop 1e9
lservon xn servon 1e9

.control
* f_low lies far above the servo's L-C resonance (about 1.4 Hz) and far below the OTA's first pole.
let f_low = 100
* 0.05 V steps to +-2.4 V, with the 6 dB edges interpolated between points. Each point solves its
* operating point from scratch, which on the extracted netlist takes about 7 s, so this deck is run on the schematic.
let sweep_step = 0.05
let half_points = 48

* operating point at zero output
op
let vocm = (v(outp) + v(outn))/2
let vcm_ref = v(cm)
let vcmx_ref = v(cmx)
let sum_p = v(xp)
let sum_n = v(xn)
print vocm vcm_ref vcmx_ref sum_p sum_n
show m : vgs vds vdsat
destroy all

* sweep of the servo's target, one AC point each
alter vrefp acmag = 0.5
alter vrefn acmag = 0.5
alter vrefn acphase = 180
let points = 2 * half_points + 1
let k = 0
while k < points
  let setpoint = (k - half_points) * sweep_step
  alter vtarget dc = $&setpoint
  * The AC run solves its own operating point, where the servo holds vod at setpoint A / (1 + A),
  * so the setpoint stands for vod to within 1/A and no separate op is run.
  ac lin 1 $&f_low $&f_low
  let gain = mag(v(outp) - v(outn)) / mag(v(xn) - v(xp))
  echo swing_point $&k $&setpoint $&setpoint $&gain
  destroy all
  let k = k + 1
end
echo swing_points $&points
.endc
.end
