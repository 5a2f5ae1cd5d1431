* point {{tag}}
alter @vin[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}} 1 {{v_end}} ]
alter cload = {{load}}
let stop = {{stop}}
let tries = 0
while tries < 4
  tran {{step}} $&stop 0 {{step}}
  let final = v({{output}})[length(v({{output}}))-1]
  if {{settled}}
    break
  end
  destroy all
  let stop = stop * 4
  let tries = tries + 1
end
meas tran delay trig v({{pin}}) val={{v_in_mid}} {{in_edge}}=1 targ v({{output}}) val={{v_out_mid}} {{out_edge}}=1
meas tran first when v({{output}})={{v_first}} {{out_edge}}=1
meas tran second when v({{output}})={{v_second}} {{out_edge}}=1
echo "FACEFF {{tag}} delay=$&delay first=$&first second=$&second final=$&final"
destroy all
