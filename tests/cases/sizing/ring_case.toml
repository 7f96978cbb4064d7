[[cell]]
name      = "case"
generator = "guard_ring"
ports     = ["D", "G", "S", "VSS"]
rings     = ["ptap"]
device    = { name = "M0", type = "nmos", w = 2.0, l = 1.0, d = "D", g = "G", s = "S", b = "VSS" }
