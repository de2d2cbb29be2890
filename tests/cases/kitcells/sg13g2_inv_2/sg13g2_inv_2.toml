# A test input for the characteriser's tests: a description of the kit's sg13g2_inv_2's shape (one supply VDD
# at level vddh, ground VSS, input A, output Y). The description that the kit reference run reads is kitref's.
name = "sg13g2_inv_2"
class = "logic"
about = "the kit's inverter, as a test input"
supplies = ["VDD"]
grounds = ["VSS"]
levels = { VDD = "vddh" }

[[pin]]
name = "A"
direction = "input"
power = "VDD"
ground = "VSS"
tolerates = "VDD"

[[pin]]
name = "Y"
direction = "output"
power = "VDD"
ground = "VSS"
function = "!A"
