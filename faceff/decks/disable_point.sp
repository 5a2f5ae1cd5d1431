* point {{tag}}
alter @vin[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}} 1 {{v_end}} ]
alter cload = {{load}}
let stop = {{stop}}
let tries = 0
let done = 0
while tries < {{runs}}
  tran {{step}} $&stop 0 {{step}}
  let driven = v({{output}})[0]
  let final = v({{output}})[length(v({{output}}))-1]
  let moved = {{sign}} * (final - driven)
  if moved > {{v_share}}
    let done = 1
    break
  end
  destroy all
  let stop = stop * {{growth}}
  let tries = tries + 1
end
if done
  let target = driven + {{sign}} * {{v_share}}
  meas tran delay trig v({{pin}}) val={{v_in_mid}} {{in_edge}}=1 targ v({{output}}) val=$&target {{out_edge}}=1
  echo "FACEFF {{tag}} delay=$&delay driven=$&driven final=$&final"
  destroy all
else
  echo "error: point {{tag}} did not release {{output}} by {{v_share}} V in {{runs}} runs, the last to {{last_stop}} s"
end
