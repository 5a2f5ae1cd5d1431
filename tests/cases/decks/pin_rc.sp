* faceff pin capacitance through a resistor {{title}}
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
vstep drive 0 pwl(0 {{v_start}} 1p {{v_end}} 1 {{v_end}})
rdrive drive {{pin}} {{resistance}}
cload {{output}} 0 {{load}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran half when v({{pin}})={{v_half}} {{edge}}=1
echo "FACEFF p0 half=$&half"
quit
.endc
.end
