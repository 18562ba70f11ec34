* The cells of bench step
* ota, extracted by Magic
.subckt ota vdd vss
.ends ota
* string256
.subckt string256 vdd vss
.ends string256
