* The cells of bench sweep
* ota, extracted by Magic
.subckt ota vdd vss
.ends ota
* string256
.subckt string256 vdd vss
.ends string256
