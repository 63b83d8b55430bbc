kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.63
temp = 100
lib = ["release/all/shallowsupply_TT_base.lib"]

[library]
cells = ["INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_R"]
