smidge8t decap: capacitance at VREF from a small-signal run
.include blocks/vref_decap.spice

VDD VDD 0 {vdd}
VREF VREF 0 DC {vdd-0.25} AC 1
XDECAP VREF 0 vref_decap

.ac dec 1 1meg 1meg

.control
set num_threads=1
run
let frequency = real(frequency)
let current = i(vref)
let cap_pf = abs(imag(current)) / (2 * pi * frequency) * 1e12
let resistive = abs(real(current)) lt 0.01 * abs(imag(current))
echo "resistive_ok = $&resistive"
if resistive eq 0
  echo "decap: VREF's admittance is not capacitive at 1 MHz"
  quit 1
end
echo "cap_pf = $&cap_pf"
.endc
.end
