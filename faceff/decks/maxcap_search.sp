* search {{tag}}
{{alters}}
let target = {{target}}
let load_a = {{load_low}}
let load_b = {{load_high}}
let load = load_a
let found = 0
let count = 0
let done = 0
while count < {{count}}
  alter cload = $&load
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
  if done = 0
    echo "error: search {{tag}} did not settle in {{runs}} runs, the last to {{last_stop}} s"
    break
  end
  meas tran first when v({{output}})={{v_first}} {{out_edge}}=1
  meas tran second when v({{output}})={{v_second}} {{out_edge}}=1
  let measured = second - first
  * destroy all drops every vector with the tran plot, so the transition is
  * carried across it as the text of a shell variable
  set measured_text = "$&measured"
  destroy all
  let transition = $measured_text
  if count = 0
    let tr_a = transition
    let load = load_b
  else
    if count > 1
      let load_a = load_b
      let tr_a = tr_b
      let load_b = load
    end
    let tr_b = transition
    if count > 1
      if abs(transition - target) < {{tolerance}} * target
        let found = 1
        break
      end
    end
    let load = load_b + (target - tr_b) * (load_b - load_a) / (tr_b - tr_a)
    if load < {{load_floor}}
      let load = {{load_floor}}
    end
  end
  let count = count + 1
end
if done
  echo "FACEFF {{tag}} load=$&load transition=$&transition found=$&found count=$&count"
end
