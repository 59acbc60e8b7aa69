.subckt core vdd vss in out vcm rst release vbp trim0 trim1 trim2 trim3 trim4
xota vdd vss vcm in out vbp boost ota
xswitch vdd vss out in rst release boost reset_switch
xcf vdd vss in out trim0 trim1 trim2 trim3 trim4 cf_array
.ends core
