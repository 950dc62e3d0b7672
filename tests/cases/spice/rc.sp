* rc stage driven by a pwl source
.options noinit
v1 in 0 pwl(0 0.2 1p 1)
r1 in out 1k
c1 out 0 1p
.end
