# Stand-in description of the kit's sg13g2_mux2_2 for the Verilog model tests and the characteriser

cell = "sg13g2_mux2_2"
kind = "combinational"
kit_cell = "sg13g2_mux2_2"
drive = 2

# Pins in subcircuit order, supplies left out
[pins.X]
direction = "output"
function = "(!S*A0)+(S*A1)"

[pins.A0]
direction = "input"

[pins.A1]
direction = "input"

[pins.S]
direction = "input"

[verilog]
body = """
assign X = S ? A1 : A0;
"""
