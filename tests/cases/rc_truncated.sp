* a deck cut off in the middle of a line
v1 a 0 dc 1
r1 a b 1k
c1 b 0 1n
.tran 1n 1u
x2 b
