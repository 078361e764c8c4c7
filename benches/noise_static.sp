* Noise of the first integrator's static phases, with every on-switch replaced by its resistance

.param vcm = 1.5          $ design.vcm_v
.param vcmx = 0.7         $ ota.vcmx_v
.param cp_extra = 692f    $ ota.bench.cp_extra_f
.param ccm = 0.3p         $ ota.bench.ccm_f
.param cl = 1.5p          $ ota.bench.cl_f
.param r_sample = 288.5   $ integrator.switch_cells.switch_sample.sizing.worst_ohm
.param r_dump = 208.4     $ integrator.switch_cells.switch_dump.sizing.worst_ohm
* An open switch is a resistor far too large to add noise in band. Path 2 transfers C2 while C1
* samples, and path 1 the other way round. The control block switches between them with alterparam.
.param r_off = 1e18
.param path = 2
.param r1_dump = {path == 1 ? r_dump : r_off}
.param r1_sample = {path == 1 ? r_off : r_sample}
.param r2_dump = {path == 2 ? r_dump : r_off}
.param r2_sample = {path == 2 ? r_off : r_sample}

* ngspice's noise analysis does not run under KLU, which signoff's options choose.
.options sparse

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vcm cm 0 {vcm}
vcmx cmx 0 {vcmx}
vin in 0 dc {vcm} ac 0

* sampling network: all four sampling capacitors between the input and vcmx, CFB tied off
xsample s1pt s1pb s2pt s2pb cmx cm s1nt s1nb s2nt s2nb cmx cm 0 caparray
rs1pt s1pt cmx {r_sample}
rs1pb s1pb in {r_sample}
rs2pt s2pt cmx {r_sample}
rs2pb s2pb in {r_sample}
rs1nt s1nt cmx {r_sample}
rs1nb s1nb in {r_sample}
rs2nt s2nt cmx {r_sample}
rs2nb s2nb in {r_sample}

* transfer network: the loop-gain fixture without its probes, with a 0 V source at the OTA's inp
xota xnf xp outp outn cmc cmref ibias vdd 0 ota
vflick xnf xn dc 0 ac 0
xcap c1pt c1pb c2pt c2pb xp outp c1nt c1nb c2nt c2nb xn outn 0 caparray
rc1px c1pt xp {r1_dump}
rc1pr c1pb refp {r1_dump}
rc1pc c1pt cmx {r1_sample}
rc1pi c1pb in {r1_sample}
rc2px c2pt xp {r2_dump}
rc2pr c2pb refp {r2_dump}
rc2pc c2pt cmx {r2_sample}
rc2pi c2pb in {r2_sample}
rc1nx c1nt xn {r1_dump}
rc1nr c1nb refn {r1_dump}
rc1nc c1nt cmx {r1_sample}
rc1ni c1nb in {r1_sample}
rc2nx c2nt xn {r2_dump}
rc2nr c2nb refn {r2_dump}
rc2nc c2nt cmx {r2_sample}
rc2ni c2nb in {r2_sample}
vrefp refp 0 dc {vcm}
vrefn refn 0 dc {vcm}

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

* Differential voltage across C1 and across C2. What a transfer leaves behind is the charge that the
* capacitor takes away when its top plate opens, so the noise that the next phases keep is the noise
* across the transferring capacitor, not the noise at the output.
bacross1 across1 0 v = v(c1pt) - v(c1pb) - v(c1nt) + v(c1nb)
bacross2 across2 0 v = v(c2pt) - v(c2pb) - v(c2nt) + v(c2nb)

* DC servo of the summing nodes, as in the loop-gain bench
vtarget target 0 dc 0
bservop servop 0 v = v(cmx) + (v(outp) - v(outn) - v(target))/2
bservon servon 0 v = v(cmx) - (v(outp) - v(outn) - v(target))/2
lservop xp servop 1e9
lservon xn servon 1e9

.control
set wr_singlescale
set wr_vecnames

* The sampling network meets the OTA's fixture only at ideal sources, so the OTA is switched off for
* its sweeps, whose operating points then need no gmin stepping (45 s against 70 s at tt). reset
* restores it for the transfers.
alter vdd dc = 0
alter ibias dc = 0

* sampling: the noise across each capacitor, far past the RC corner on both sides
noise v(s1pt, s1pb) vin dec 10 1e3 1e13
print noise2.onoise_total
wrdata sample_c1p.data noise1.onoise_spectrum
noise v(s1nt, s1nb) vin dec 10 1e3 1e13
print noise4.onoise_total
wrdata sample_c1n.data noise3.onoise_spectrum
noise v(s2pt, s2pb) vin dec 10 1e3 1e13
print noise6.onoise_total
wrdata sample_c2p.data noise5.onoise_spectrum
noise v(s2nt, s2nb) vin dec 10 1e3 1e13
print noise8.onoise_total
wrdata sample_c2n.data noise7.onoise_spectrum

reset
* transfer through C2, then through C1; f_low lies far above the servo's L-C resonance
op
let vocm_2 = (v(outp) + v(outn))/2
let sum_2 = (v(xp) + v(xn))/2
let cmc_2 = v(cmc)
print vocm_2 sum_2 cmc_2
noise v(across2) vflick dec 10 10 1e12
print noise10.onoise_total
wrdata transfer_c2.data noise9.onoise_spectrum noise9.inoise_spectrum
alterparam path = 1
reset
op
let vocm_1 = (v(outp) + v(outn))/2
let sum_1 = (v(xp) + v(xn))/2
let cmc_1 = v(cmc)
print vocm_1 sum_1 cmc_1
noise v(across1) vflick dec 10 10 1e12
print noise12.onoise_total
wrdata transfer_c1.data noise11.onoise_spectrum noise11.inoise_spectrum
.endc
.end
