* one subcircuit defined twice, as a bench netlist that lists a leaf and its parent both as cells
.subckt divider top bottom middle
r1 top middle 1k
r2 middle bottom 1k
.ends divider
.subckt divider top bottom middle
r1 top middle 2k
r2 middle bottom 1k
.ends divider
v1 top 0 dc 1
x1 top 0 middle divider
.op
.end
