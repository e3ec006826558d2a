* Deck with no transient
vin in 0 1
rin in 0 1k
.control
op
.endc
.end
