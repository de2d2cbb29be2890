# A test input for tests/test_celldesc.py: a flip-flop on one supply (VDD, VSS) with both outputs, as a
# single-supply library's cells are described.
name = "one_supply_dff"
class = "logic"
about = "rising-edge flip-flop on one supply"
supplies = ["VDD"]
grounds = ["VSS"]
levels = { VDD = "vddh" }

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

[flop]
clock = "CLK"
data = "D"
next_state = "D"
state = ["IQ", "IQN"]
