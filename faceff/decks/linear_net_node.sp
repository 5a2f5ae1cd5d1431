  * node {{tag}}
  meas tran m_delay_{{tag}} trig v(src) val=0.5 rise=1 targ v({{node}}) val=0.5 rise=1
  meas tran m_first_{{tag}} when v({{node}})={{v_first}} rise=1
  meas tran m_second_{{tag}} when v({{node}})={{v_second}} rise=1
  let m_final_{{tag}} = v({{node}})[length(v({{node}}))-1]
  echo "FACEFF {{tag}} delay=$&m_delay_{{tag}} first=$&m_first_{{tag}} second=$&m_second_{{tag}} final=$&m_final_{{tag}}"
