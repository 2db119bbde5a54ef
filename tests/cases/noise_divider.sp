* noise of a 1 kohm divider; tests/test_noise.py runs it for the ASCII raw file that it reads
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 1k
.control
set sqrnoise
noise v(b) v1 dec 1 1e6 1e8 1
setplot noise1
set filetype=ascii
write noise_divider.raw
.endc
.end
