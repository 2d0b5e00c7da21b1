Decap testbench: capacitance and leakage of uplatile__decap_4

* The wells follow their rails, as the taps of a row place them.
* Each copy has its own supply, one at 0 V and one at the corner's vdd.

* Cell at 0 V bias
Vzero zero_pwr 0 dc 0 ac 1
Xzero 0 0 zero_pwr zero_pwr uplatile__decap_4

* Cell at the corner's supply
Vsupply supply_pwr 0 dc {vdd} ac 1
Xsupply 0 0 supply_pwr supply_pwr uplatile__decap_4

.control
set num_threads=1

* Leakage from the supply
op
let leakage_pa = -i(vsupply) * 1e12
print leakage_pa

* Capacitance at one frequency
ac lin 1 1e6 1e6
let frequency_mhz = real(frequency) / 1e6
let capacitance_zero_ff = -imag(i(vzero)) / (2 * pi * real(frequency)) * 1e15
let capacitance_vdd_ff = -imag(i(vsupply)) / (2 * pi * real(frequency)) * 1e15
print frequency_mhz
print capacitance_zero_ff
print capacitance_vdd_ff
.endc

.end
