* a deck that names a subcircuit nobody defines
v1 a 0 dc 1
x1 a b missing_block
r1 b 0 1k
.op
.end
