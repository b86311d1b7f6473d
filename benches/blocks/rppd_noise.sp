rppd thermal noise check

* one 10 x 1 um rppd fed from an ideal current source
itest 0 out dc 1u ac 1
xr out 0 0 rppd w=1u l=10u b=0

* read the run's temperature in kelvin
bkelvin kelvin 0 v=temper+273.15

.control
set sqrnoise
op
let resistance = v(out)/1e-6
let expected = 4*1.380649e-23*v(kelvin)*resistance
set resistance = "$&resistance"
set expected = "$&expected"
noise v(out) itest lin 2 1e8 2e8
setplot noise1
let density = onoise_spectrum[0]
let ratio = density/$expected
echo "rppd_ohm = $resistance"
echo "expected_v2_per_hz = $expected"
echo "density_v2_per_hz = $&density"
echo "noise_ratio = $&ratio"
.endc
.end
