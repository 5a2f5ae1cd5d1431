* faceff three-state disable {{title}}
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
vin {{pin}} 0 pwl(0 0 1 0)
cload {{output}} 0 1f

* pull resistor to the rail the released output moves to
rpull {{output}} pull {{resistance}}
vpull pull 0 {{v_pull}}

.control
{{points}}
quit
.endc
.end
