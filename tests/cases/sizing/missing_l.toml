# a group without its channel length
[[cell]]
name      = "cc_pair_n_test"
generator = "cc_pair"
ports     = ["DA", "DB", "G", "S", "VSS"]
rings     = ["ptap"]

[[group]]
name     = "test_n"
cell     = "cc_pair_n_test"
type     = "nmos"
finger_w = 2.0
dummies  = 1
rings    = ["ptap"]
devices  = [
    { name = "MA", fingers = 2, d = "DA", g = "G", s = "S", b = "VSS" },
    { name = "MB", fingers = 2, d = "DB", g = "G", s = "S", b = "VSS" },
]
