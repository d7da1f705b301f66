* Cells as signoff lists them
.subckt listed a b
r1 a b 10k
.ends
