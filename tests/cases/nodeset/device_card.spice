* a device card where the top level may hold only X instances
.subckt iamp vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd vss
xa pa pb vinp vinn voutp voutn vdd vss cella
m1 pa iref vdd vdd pfet_01v8
.ends iamp
