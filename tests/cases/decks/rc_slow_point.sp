* =============================================================================
* tests/cases/decks/rc_slow_point.sp  a point that runs for tens of seconds
* =============================================================================
* point {{tag}}
tran 1p 5u 0 1p
let final = v(out)[length(v(out))-1]
echo "FACEFF {{tag}} cross=0 final=$&final"
destroy all
