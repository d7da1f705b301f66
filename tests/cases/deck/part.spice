* Part with a listed cell and an own one
.subckt listed a b
r1 a b 1k
.ends
.subckt own a b
r1 a b 2k
.ends
vref ref 0 "$ROOT"
