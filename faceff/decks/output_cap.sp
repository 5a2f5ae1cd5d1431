* faceff output capacitance {{title}}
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
vout {{output}} 0 pwl(0 0 1 0)

.control
{{points}}
quit
.endc
.end
