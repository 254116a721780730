* receiver input-referred noise at its trip point

.param code=32

* supply, reference and pad; the source resistors make no noise of their own
vsup VDD 0 {vdd}
vref REFS 0 {vref}
rref REFS REF 1k noisy=0
vin PADS REFS dc 0 ac 1
rpad PADS PADP 1k noisy=0

* normal mode at a fixed code
vsel SEL_REF 0 0
vt0 T0 0 {vdd*(code-2*floor(code/2))}
vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 T5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* receiver core and its load
xmux PADP REF SEL_REF INP VDD 0 input_mux
xcmp INP REF NBIAS TRIMP TRIMN OUT VDD 0 comparator
xdac T0 T1 T2 T3 T4 T5 SEL_REF NBIAS TRIMP TRIMN VDD 0 trim_dac
xload LOADX OUT VDD 0 sg13g2_buf_1
rmida VDD MID 100k
rmidb MID 0 100k

.control
set num_threads=1

* find the trip point, coarse then fine
dc vin -0.1 0.1 0.0005
let trip = 9
meas dc trip when v(out)=v(mid) rise=1
if trip > 1
  echo "ERROR: no trip point"
  quit 1
end
let lo = trip - 0.0005
let hi = trip + 0.0005
dc vin $&lo $&hi 0.00001
let fine = 9
meas dc fine when v(out)=v(mid) rise=1
if fine > 1
  echo "ERROR: no fine trip point"
  quit 1
end

* first-stage gain on the trip point
alter vin dc = $&fine
ac dec 20 1e3 1e10
let gain = vm(trimn)[0]
set gain = "$&gain"

* output noise at the first stage over its whole band, referred to the input by the gain
noise v(trimn) vin dec 20 1e3 1e10
let input_noise_uv = onoise_total / $gain * 1e6
print input_noise_uv

* spot density at 1 MHz, the 61st point of the spectrum in the plot before
setplot previous
let density = inoise_spectrum[60]
let spot = real(frequency[60])
if abs(spot - 1e6) > 1
  echo "ERROR: the spectrum's 61st point is not at 1 MHz"
  quit 1
end
let noise_density_nv = density * 1e9
print noise_density_nv
wrdata noise.dat inoise_spectrum
.endc
.end
