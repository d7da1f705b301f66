Deck that prints one figure
v1 a 0 1
r1 a 0 1k
.control
op
let current_ma = -i(v1)*1000
echo "current_ma = $&current_ma"
.endc
.end
