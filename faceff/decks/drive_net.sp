* faceff driver on a net {{title}}
* =============================================================================
* decks/drive_net.sp  cell driving a full RC net
* =============================================================================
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
vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}} 1 {{v_end}})
{{initial}}

* -----------------------------------------------------------------------------
* Net
* -----------------------------------------------------------------------------
* SPEF node names (u1:Y, n3:2) are not used as they stand. ngspice folds case,
* so n1:A and n1:a would become one node, and it reads a SPEF escape such as
* u1\/a:Y one way in the netlist and another in a measure. The driver node is
* renamed to the cell output {{output}} and every other node to net_K, K being its
* place in the net's node list, as listed below.
{{names}}
{{elements}}

.control
let stop = {{stop}}
let tries = 0
let done = 0
while tries < {{runs}}
  tran {{step}} $&stop 0 {{step}}
{{finals}}
  if {{settled}}
    let done = 1
    break
  end
  destroy all
  let stop = stop * {{growth}}
  let tries = tries + 1
end
if done
  * Measure names carry the m_ prefix, because a measure named like a node (a1)
  * makes a later trigger on that node fail.
{{measures}}
else
  echo "error: net {{net}} did not settle in {{runs}} runs, the last to {{last_stop}} s"
end
quit
.endc
.end
