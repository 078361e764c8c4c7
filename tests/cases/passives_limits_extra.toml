# the PLL corners and one more, tt_hot, which the committed passive table lacks

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt_3v0"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "tt_3v6"
process = "tt"
vdd = 3.6
temp = 27

[[corner]]
name = "ss_3v0"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_3v6"
process = "ss"
vdd = 3.6
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_3v0"
process = "ff"
vdd = 3.0
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_3v6"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 3.3
temp = 85
