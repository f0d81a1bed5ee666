cache key case: inverter operating point
.lib "models.lib" tt
.INC 'cells.spice'

* supply and input
vdd vpwr 0 1.8
vin a 0 0.9
x1 a y vpwr 0 inv

.op
.end
