* point {{tag}}
alter @vin[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}} 1 {{v_end}} ]
alter cload = {{load}}
let stop = {{stop}}
let tries = 0
let done = 0
while tries < {{runs}}
  tran {{step}} $&stop 0 {{step}}
  let final = v({{output}})[length(v({{output}}))-1]
  if {{settled}}
    let done = 1
    break
  end
  destroy all
  let stop = stop * {{growth}}
  let tries = tries + 1
end
if done
  meas tran delay trig v({{pin}}) val={{v_in_mid}} {{in_edge}}=1 targ v({{output}}) val={{v_out_mid}} {{out_edge}}=1
  meas tran first when v({{output}})={{v_first}} {{out_edge}}=1
  meas tran second when v({{output}})={{v_second}} {{out_edge}}=1
  echo "FACEFF {{tag}} delay=$&delay first=$&first second=$&second final=$&final"
  destroy all
else
  echo "error: point {{tag}} did not settle in {{runs}} runs, the last to {{last_stop}} s"
end
