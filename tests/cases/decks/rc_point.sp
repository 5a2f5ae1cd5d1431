* =============================================================================
* tests/cases/decks/rc_point.sp  one tagged crossing of the RC output
* =============================================================================
* point {{tag}}
tran 10p 5n
meas tran cross when v(out)={{level}} rise=1
let final = v(out)[length(v(out))-1]
echo "FACEFF {{tag}} cross=$&cross final=$&final"
destroy all
