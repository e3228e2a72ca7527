* S4 met1 antenna length on a ul12_inv_1 input

* Figures from the kit's sky130A.tech: met1 sidewall ratio 400 without a diode,
* met1 thickness 0.36 um, li sidewall ratio 75, li thickness 0.10 um.
* ngspice in batch mode needs a circuit and one analysis
Vref ref 0 1
Rref ref 0 1k

.control
set num_threads=1
op

* gate area of the input, as in ANTENNAGATEAREA of pin A in lef/ul12.lef
let gate_area = (1.10 + 0.42) * 0.15

* longest minimum-width met1 and li1 wires on that gate
let met1_side_limit = 400 * gate_area
let met1_length = met1_side_limit / 0.36 / 2 - 0.14
let li1_side_limit = 75 * gate_area
let li1_length = li1_side_limit / 0.10 / 2 - 0.17

* the same for a single 0.42 um gate
let gate_area_min = 0.42 * 0.15
let met1_length_min = 400 * gate_area_min / 0.36 / 2 - 0.14
print gate_area met1_side_limit met1_length li1_length gate_area_min met1_length_min
.endc
.end
