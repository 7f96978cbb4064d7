# a group whose two devices share every net, so it cannot be split
[[cell]]
name      = "cc_pair_n_test"
generator = "cc_pair"
ports     = ["D", "G", "S", "VSS"]
rings     = ["ptap"]

[[group]]
name     = "test_n"
cell     = "cc_pair_n_test"
type     = "nmos"
l        = 1.0
finger_w = 2.0
dummies  = 1
rings    = ["ptap"]
devices  = [
    { name = "MA", fingers = 2, d = "D", g = "G", s = "S", b = "VSS" },
    { name = "MB", fingers = 2, d = "D", g = "G", s = "S", b = "VSS" },
]
