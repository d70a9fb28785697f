* a top level in the form of design/iamp/iamp.spice, for the nodeset generator's tests
.subckt iamp vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd vss
xa pa pb vinp vinn voutp voutn vdd vss cella
* a card over two lines, with a logic net, a gate complement and R1 taps
xb pa la r1a_g10 t0_g10
+ sel_g10 trm0 trm0b g1_b iref vdd vss cellb
xc la qa trim2_b vss cellc
.ends iamp
