* point {{tag}}
alter @vout[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}} 1 {{v_end}} ]
tran {{step}} {{stop}} 0 {{step}}
meas tran charge integ i(vout) from={{t_start}} to={{t_end}}
let first = i(vout)[0]
let last = i(vout)[length(i(vout))-1]
echo "FACEFF {{tag}} charge=$&charge first=$&first last=$&last"
destroy all
