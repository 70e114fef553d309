noise_port: resistive port for the jitter tests, 1 MHz carrier

* A passive port at one temperature gives inoise * onoise = 4kT at v(port).
Xload port noise_load
Rideal port 0 2k
Iport 0 port DC 0 AC 1

.options sparse

.control
set filetype=binary
noise v(port) iport lin 201 0.5e6 1.5e6 1
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
setplot noise2
print all
.endc
.end
