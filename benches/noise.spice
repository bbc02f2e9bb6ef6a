* noise: output noise of the closed loop

.include circuits/ldo.spice

.param iload=200u
.param vdd_dig=1.2

* Supplies and a noiseless reference
* VREF and VTRIM come straight from sources. The 1 kOhm source resistor of the other benches
* adds its own 4 nV/rtHz at the amplifier's input, which is not the regulator's noise.
vin VIN 0 dc {vdd} ac 1
vref VREF 0 1.2
vdig VDD_DIG 0 {vdd_dig}
vcode4 TRIM4 0 {vdd_dig}
vcode0 LOW 0 0
vtrim VTRIM 0 1.8

* Regulator with its loop closed
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 {iload}

.control
* Take the operating point from a supply ramp
* Newton can land on the comparator latch's metastable point, a DC solution that draws about
* 20 uA from VOUT, or fail on the trim tree. A start-up from 0 V, a 50 us ramp settled for 100 us,
* gives the state that the part powers up into.
optran 0 0 0 200n 150u 50u

* Print the operating point first, since a false state gives a dead loop
op
let vout_op_v = v(vout)
let latch_split_v = abs(v(xdut.xcomparator.held) - v(xdut.xcomparator.held_n))
print vout_op_v latch_split_v

* Run the noise analysis on the sparse solver, since KLU gives wrong noise
option sparse
noise v(vout) vin dec 20 10 100k

* Take the density by index from the spectrum plot
* meas does not read the noise plots. With 20 points a decade from 10 Hz, 1, 10 and 100 kHz are
* points 40, 60 and 80, and the bench fails if the sweep put other frequencies there.
let spectrum = noise1.onoise_spectrum
let spectrum_hz = noise1.frequency
let points = length(spectrum_hz)
if points < 81
  echo Error: the noise sweep has $&points points, short of 100 kHz
  quit 1
end
let index_error = abs(spectrum_hz[40] / 1e3 - 1) + abs(spectrum_hz[60] / 1e4 - 1) + abs(spectrum_hz[80] / 1e5 - 1)
if index_error > 1e-6
  echo Error: points 40, 60 and 80 of the noise sweep are not at 1, 10 and 100 kHz
  quit 1
end
let noise_1k_nv = 1e9 * real(spectrum[40])
let noise_10k_nv = 1e9 * real(spectrum[60])
let noise_100k_nv = 1e9 * real(spectrum[80])
print noise_1k_nv noise_10k_nv noise_100k_nv

* Print the total from 10 Hz to 100 kHz, the sweep's whole span
let noise_rms_uv = 1e6 * real(noise2.onoise_total)
print noise_rms_uv
.endc
.end
