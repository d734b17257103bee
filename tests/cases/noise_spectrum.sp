noise spectrum of a divider, written by ngspice from noise_spectrum.sp
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 2k
c1 b 0 1p
.control
noise v(b) v1 dec 5 1k 1meg 1
setplot noise1
set filetype=ascii
write noise_spectrum.txt
.endc
.end
