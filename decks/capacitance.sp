* UGLI pin capacitance {{cell}} at {{corner}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.options {{options}}
Xdut {{ports}} {{subckt}}
Vvpwr VPWR 0 {{vdd}}
Vvpb VPB 0 {{vdd}}
Vvgnd VGND 0 0
Vvnb VNB 0 0
{{inputs}}
{{output}}
{{control}}
.end
