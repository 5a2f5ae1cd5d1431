* faceff test rc {{title}}
* =============================================================================
* tests/cases/decks/rc.sp  RC load behind a ramp source
* =============================================================================
{{models}}
.include "{{netlist}}"

vin  in 0 pwl(0 0 {{rise}} 1)
xrc  in out rc_load

.control
{{points}}
quit
.endc
.end
