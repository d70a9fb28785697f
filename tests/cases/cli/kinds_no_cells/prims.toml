# Test input for the hiltile CLI: a design that lists no cell
kit = "sky130A"
