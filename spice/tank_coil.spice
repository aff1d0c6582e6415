* Lumped differential tank coil, outside the drawn core.
* 1.5 nH with Q = 10 at 5.5 GHz (series 5.18 ohm), 15 fF to substrate at each end.
.subckt tank_coil a b vss
l1 a mid 1.5n
r1 mid b 5.18
c1 a vss 15f
c2 b vss 15f
.ends tank_coil
