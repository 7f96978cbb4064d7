# a schematic-only block cell: a pmos pair in its own n-well tied to REF,
# an nmos mirror load, an internal net and two lone devices
[[cell]]
name      = "block"
generator = "bias_gen"
ports     = ["VDD", "VSS", "INP", "INN", "OUT", "PB", "REF"]
nets      = ["TAIL", "NA"]
rings     = ["ntap", "ptap"]
drawn     = false

[[group]]
name     = "input"
cell     = "block"
kind     = "pair"
type     = "pmos"
l        = 1.0
finger_w = 2.0
dummies  = 1
rings    = ["ntap", "ptap"]
devices  = [
    { name = "MA", fingers = 2, d = "NA",  g = "INP", s = "TAIL", b = "REF" },
    { name = "MB", fingers = 2, d = "OUT", g = "INN", s = "TAIL", b = "REF" },
]

[[group]]
name     = "load"
cell     = "block"
kind     = "mirror"
type     = "nmos"
l        = 1.0
finger_w = 2.0
dummies  = 1
rings    = ["ptap"]
devices  = [
    { name = "MD", fingers = 1, d = "NA",  g = "NA", s = "VSS", b = "VSS" },
    { name = "M1", fingers = 1, d = "OUT", g = "NA", s = "VSS", b = "VSS" },
]

[[device]]
name     = "MT"
cell     = "block"
type     = "pmos"
fingers  = 3
finger_w = 2.0
l        = 2.0
d        = "TAIL"
g        = "PB"
s        = "VDD"
b        = "VDD"

[[device]]
name     = "MS"
cell     = "block"
type     = "nmos"
fingers  = 1
finger_w = 1.0
l        = 4.0
d        = "PB"
g        = "PB"
s        = "VSS"
b        = "VSS"
