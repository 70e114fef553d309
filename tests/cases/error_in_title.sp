Frequency error bench whose title must not fail the run
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
