* BIAS AND LEVELS at each time of $reads, against the operating point
* A ratio is kept when it lies further from 1 than the worst so far, and a level when it has
* moved further from its operating-point value. The worst figures live in the const plot, and
* only an element assignment writes there from another plot.
foreach at $reads
  meas tran tail1_at find i(vtd1) at=$at
  meas tran tail2_at find i(vtd2) at=$at
  meas tran ib1_at find i(vibd1) at=$at
  meas tran ib2_at find i(vibd2) at=$at
  let ratios = vector(4)
  let ratios[0] = tail1_at / tail1_op
  let ratios[1] = tail2_at / tail2_op
  let ratios[2] = -ib1_at / ib1_op
  let ratios[3] = -ib2_at / ib2_op
  echo supply event read at $at, tail and IB ratios of cfta1 and cfta2:
  print ratios
  if abs(ratios[0] - 1) gt abs(tail_worst - 1)
    let tail_worst[0] = ratios[0]
  end
  if abs(ratios[1] - 1) gt abs(tail_worst - 1)
    let tail_worst[0] = ratios[1]
  end
  if abs(ratios[2] - 1) gt abs(ib_worst - 1)
    let ib_worst[0] = ratios[2]
  end
  if abs(ratios[3] - 1) gt abs(ib_worst - 1)
    let ib_worst[0] = ratios[3]
  end

  meas tran vref_at find v(xdut.vref) at=$at
  meas tran vcm_at find v(xdut.vcm) at=$at
  meas tran z1_at find v(xdut.z1) at=$at
  meas tran z2_at find v(xdut.z2) at=$at
  meas tran f1_at find v(xdut.f1) at=$at
  meas tran f2_at find v(in) at=$at
  let shifts = vector(4)
  let shifts[0] = abs(z1_at - vref_at - z1_op)
  let shifts[1] = abs(z2_at - vref_at - z2_op)
  let shifts[2] = abs(f1_at - vcm_at - f1_op)
  let shifts[3] = abs(f2_at - vcm_at - f2_op)
  echo supply event read at $at: z1 $&z1_at V, z2 $&z2_at V, f1 $&f1_at V, f2 $&f2_at V
  if vecmax(shifts) gt level_shift_v
    let level_shift_v[0] = vecmax(shifts)
  end
end
