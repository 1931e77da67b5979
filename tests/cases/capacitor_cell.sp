* Hand-written test cell: a 1 fF capacitor on input A, and an output Y held low by a resistor
.subckt CAPACITOR_CASE VSS VDD A Y
ca a vss 1f
ry y vss 1k
.ends
