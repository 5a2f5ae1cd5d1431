* faceff test rc with a planted failure {{title}}
* =============================================================================
* tests/cases/decks/rc_failing.sp  RC load that fails one way in ngspice
* =============================================================================
{{fault}}
vin  in 0 pwl(0 0 10p 1)
r1   in out 1k
c1   out 0 1p

* The point prints fixed values, so only the failure lines can refuse the run.
.control
tran 10p 5n
{{commands}}
echo "FACEFF rc_0 cross=1e-09 final=1"
quit
.endc
.end
