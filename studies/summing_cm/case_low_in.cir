* inputs 100 mV under vcm, references 100 mV over it
.param cmin=1.4 cmref=1.6
.include body.spice
.end
