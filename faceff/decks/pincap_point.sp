* point {{tag}}
alter @vin[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}} 1 {{v_end}} ]
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{step}}
meas tran charge integ i(vin) from={{t_start}} to={{t_end}}
let final = v({{output}})[length(v({{output}}))-1]
echo "FACEFF {{tag}} charge=$&charge final=$&final"
destroy all
