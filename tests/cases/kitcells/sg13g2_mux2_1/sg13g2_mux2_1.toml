# A test input for the characteriser's tests: a description of the kit's sg13g2_mux2_1's shape (one supply VDD
# at level vddh, ground VSS, X = (A0 & !S) | (A1 & S)). The description that the kit reference run reads is kitref's.
name = "sg13g2_mux2_1"
class = "logic"
about = "the kit's two-input multiplexer, as a test input"
supplies = ["VDD"]
grounds = ["VSS"]
levels = { VDD = "vddh" }

[[pin]]
name = "A0"
direction = "input"
power = "VDD"
ground = "VSS"
tolerates = "VDD"

[[pin]]
name = "A1"
direction = "input"
power = "VDD"
ground = "VSS"
tolerates = "VDD"

[[pin]]
name = "S"
direction = "input"
power = "VDD"
ground = "VSS"
tolerates = "VDD"

[[pin]]
name = "X"
direction = "output"
power = "VDD"
ground = "VSS"
function = "(A0 & !S) | (A1 & S)"
