* the top level is cut off before its .ends
.subckt iamp vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd vss
xa pa pb vinp vinn voutp voutn vdd vss cella
