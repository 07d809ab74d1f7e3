* wire capacitors in the forms the netlists use, typed in
.subckt wires A B VSS
cwire_a A VSS 4f
C0 A B 1.5e-15
c1 B VSS 0.25p
xinv A B VSS inverter
.ends
