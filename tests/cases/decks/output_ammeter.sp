* faceff output charge through an ammeter {{title}}
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit klu method=gear reltol=1e-4

xdut {{instance}}
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvpb  vpb  0 {{vdd}}
vvpwr vpwr 0 {{vdd}}
va    a    0 {{v_a}}
vte_b te_b 0 {{v_te_b}}
vramp drive 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}} 1 {{v_end}})
vsense drive {{output}} 0

.control
tran {{step}} {{stop}} 0 {{step}}
let drawn = integ(i(vsense))
meas tran q_start find drawn at={{t_start}}
meas tran q_end find drawn at={{t_end}}
echo "FACEFF p0 q_start=$&q_start q_end=$&q_end"
quit
.endc
.end
