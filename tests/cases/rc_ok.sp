* rc low-pass with a known corner
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.ac dec 10 1k 10meg
.end
