+ pa pb vdd vss cella
.subckt iamp vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd vss
.ends iamp
