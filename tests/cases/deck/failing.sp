Deck with a missing vector
v1 a 0 1
r1 a 0 1k
.control
op
let b = v(nonexistent)
echo "b = $&b"
.endc
.end
