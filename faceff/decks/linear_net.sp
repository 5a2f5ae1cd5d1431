* faceff linear source on a net {{title}}
* =============================================================================
* decks/linear_net.sp  ramp or step behind a resistance into a full RC net
* =============================================================================
.option noinit klu method=gear reltol=1e-6 abstol=1e-15 chgtol=1e-20

vsrc src 0 pwl(0 0 {{t_start}} 0 {{t_end}} 1 1 1)
{{source}}

* -----------------------------------------------------------------------------
* Net
* -----------------------------------------------------------------------------
* The driver node is drv, and every other node net_K, K being its place in the
* net's node list, as listed below.
{{names}}
{{elements}}

.control
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
quit
.endc
.end
