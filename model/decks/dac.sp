* awasar model: unit capacitor and the sampling gates of one side
.include @HEADER@
.include @NETLIST@

* one unit capacitor
Vunit unit 0 dc 0 ac 1
XCunit unit 0 cap_cmim w=@UNIT_W@ l=@UNIT_L@

Vhigh high 0 {vdd}
Vlow low 0 0

* sampling gates of one side in parallel, plate 1 mV above the input
Vin vin 0 0.3
Vplate plate vin 1m
Vwell well 0 0.6
@GATES@

.control
ac lin 1 1e6 1e6
let unit_cap_f = -imag(i(vunit))/(2*pi*1e6)
print unit_cap_f
dc vin 0 0.6 0.025
let gate_ohm = 1m/(-i(vplate))
print gate_ohm
.endc
.end
