a 10 kOhm resistor in series with the reference source: its noise reaches the output with unit gain
* the sweep of benches/noise.spice, whose 78th point is the band edge, 78125 Hz
* known answer at 27 C: sqrt(4 k T R (78125 - 9.835)) = 3.5984 uV
vnin in 0 dc 0 ac 1
r1 in out 10k
.temp 27
.control
noise v(out) vnin dec 20 9.83536 78126 1
setplot noise2
print all > noise_band.txt
echo "refer = 1"
echo "osr = 64"
echo "ktc_uv = 0"
echo "ota_above_uv = 0"
.endc
.end
