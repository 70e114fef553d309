Deck that writes a vector it does not have
V1 a 0 1
R1 a 0 1k
.control
op
write run.raw v(nothere)
.endc
.end
