# Stand-in description of the kit's sg13g2_dlhq_1 for the Verilog model tests

cell = "sg13g2_dlhq_1"
kind = "latch"

# Pins in subcircuit order, supplies left out
[pins.Q]
direction = "output"
function = "IQ"

[pins.D]
direction = "input"

[pins.GATE]
direction = "input"

[latch]
enable = "GATE"
data_in = "D"
state = "IQ"

[verilog]
body = """
reg state;

always @(D or GATE)
	if (GATE === 1'b1)
		state = D;
	else if (GATE !== 1'b0 && state !== D)
		state = 1'bx;

assign Q = state;
"""
