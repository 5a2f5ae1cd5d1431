* faceff three-state release, second deck {{title}}
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit klu method=gear reltol=1e-4

xdut {{instance}}
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvpb  vpb  0 {{vdd}}
vvpwr vpwr 0 {{vdd}}
{{sides}}
vcontrol {{pin}} 0 pwl(0 0 {{t_start}} 0 {{t_end}} {{vdd}})
cexternal {{output}} 0 {{load}}
rexternal {{output}} rail {{resistance}}
vrail rail 0 {{v_rail}}

.control
tran {{step}} {{stop}}
meas tran held find v({{output}}) at={{t_start}}
meas tran t_in when v({{pin}})={{v_half}} cross=1
let target = held {{toward}} {{v_move}}
meas tran t_out when v({{output}})=$&target cross=1
let delay = t_out - t_in
echo "FACEFF p0 held=$&held delay=$&delay"
quit
.endc
.end
