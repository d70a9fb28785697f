* a schematic with no subcircuit iamp
.subckt amp a b vdd vss
xa a b vdd vss cella
.ends amp
