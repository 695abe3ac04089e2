* bias: behavioural stand-in, its ports closed by resistors
.subckt bias en iout_ugb vdd vss
R2 iout_ugb vss 1e9
R3 en vss 1e9
.ends bias
