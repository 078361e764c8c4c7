* inputs 100 mV over vcm, references 100 mV under it
.param cmin=1.6 cmref=1.4
.include body.spice
.end
