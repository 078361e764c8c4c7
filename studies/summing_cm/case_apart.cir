* inputs centred on 1.5 V, references of 1 V and 0 V (common mode 0.5 V)
.param cmin=1.5 cmref=0.5
.include body.spice
.end
