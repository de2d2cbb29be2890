# A test input for the characteriser's tests: a description of the kit's sg13g2_dfrbp_1's shape (one supply VDD
# at level vddh, ground VSS, clock CLK, data D, Q = IQ, Q_N = IQN, RESET_B held inactive at VDD), pins in the
# order of its .subckt line. The description that the kit reference run reads is kitref's.
name = "sg13g2_dfrbp_1"
class = "logic"
about = "the kit's flip-flop with an active-low reset, the reset tied inactive, as a test input"
supplies = ["VDD"]
grounds = ["VSS"]
levels = { VDD = "vddh" }

[[pin]]
name = "Q"
direction = "output"
power = "VDD"
ground = "VSS"
function = "IQ"

[[pin]]
name = "Q_N"
direction = "output"
power = "VDD"
ground = "VSS"
function = "IQN"

[[pin]]
name = "CLK"
direction = "input"
power = "VDD"
ground = "VSS"
tolerates = "VDD"

[[pin]]
name = "D"
direction = "input"
power = "VDD"
ground = "VSS"
tolerates = "VDD"

[[pin]]
name = "RESET_B"
direction = "input"
power = "VDD"
ground = "VSS"
tied = "VDD"

[flop]
clock = "CLK"
data = "D"
next_state = "D"
state = ["IQ", "IQN"]
