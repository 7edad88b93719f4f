rc thermal noise by .noise
* ============================================================================
* rc_noise.sp - output noise of a 10 kOhm, 1 pF low-pass
* ============================================================================
* The pole is at 15.9 MHz. The band from 1 kHz to 100 GHz holds all but 0.015 %
* of the noise.

.temp 27

VIN   in   0    dc 0 ac 1
R1    in   out  10k
C1    out  0    1p

.noise v(out) VIN dec 100 1k 100G

.control
run
setplot noise2
let output_rms = onoise_total
print output_rms
.endc

.end
