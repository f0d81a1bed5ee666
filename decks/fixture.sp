* UGLI fixture {{cell}} at {{corner}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.options {{options}}
{{parameters}}
Xdut {{ports}} {{subckt}}
Vvpwr VPWR 0 {{vdd}}
Vvpb VPB 0 {{vdd}}
Vvgnd VGND 0 {{vss}}
Vvnb VNB 0 {{vss}}
{{inputs}}
{{output}}
{{nodesets}}
{{control}}
.end
