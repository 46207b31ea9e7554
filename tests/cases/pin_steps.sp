pin driven through many level changes
vlevel level 0 pwl(0 0)
rload level 0 1k
.tran 1n 1e-3 0 1n
.end
