* L-pad: 10 ohm in series, 1 kohm in shunt, at 290 K
.temp 16.85
r1 base rfout 10
r2 rfout 0 1k
