  * node {{tag}}
  meas tran m_delay_{{tag}} trig v({{pin}}) val={{v_in_mid}} {{in_edge}}=1 targ v({{node}}) val={{v_mid}} {{out_edge}}=1
  meas tran m_first_{{tag}} when v({{node}})={{v_first}} {{out_edge}}=1
  meas tran m_second_{{tag}} when v({{node}})={{v_second}} {{out_edge}}=1
  let m_final_{{tag}} = v({{node}})[length(v({{node}}))-1]
  echo "FACEFF {{tag}} delay=$&m_delay_{{tag}} first=$&m_first_{{tag}} second=$&m_second_{{tag}} final=$&m_final_{{tag}}"
