* two inverters in a chain drive a pair of switches that mirror each other
.subckt blk in ina inb outa outb vdd vss
xinv1 in mid vdd vss inv
xinv2 mid sel vdd vss inv
xswa ina outa sel vss sw
xswb inb outb sel vss sw
.ends blk
