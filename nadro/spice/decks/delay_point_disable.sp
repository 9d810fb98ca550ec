* ---- point ${id}: ${what}  (three_state_disable)
echo "@nadro begin ${id}"
* no load capacitor on the output (section 6): only the resistor of the circuit
alter @vstim[pwl] = [ 0 ${v_start} ${t0} ${v_start} ${t1} ${v_end} ]
* window search: coarse transients (window / ${coarse_steps} steps) with ngspice's own step control,
* the window doubling from ${tstop0} s x 2^k until the output has moved ${v_move_settle} V from its
* driven level (the operating point's value), at most ${max_tries} doublings.  k starts at the k
* of the previous point of the same input slew, or at 0 on a new slew (row_start = ${row_start}).
if ${row_start} eq 1
  let kstart = 0
end
let tstop = ${tstop0}
let j = 0
while j lt kstart
  let tstop = tstop * 2
  let j = j + 1
end
let tries = 0
let settled = 0
let tset = 0
while settled = 0
  let tstep = tstop / ${coarse_steps}
  tran $$&tstep $$&tstop 0 $$&tstep
  let vdrv = v(${out_net})[0]
  let vend = v(${out_net})[length(v(${out_net})) - 1]
  let vmoved = vend - vdrv
  if vmoved ${settle_op} ${v_move_settle}
    let settled = 1
    let v_settled = vdrv + ${v_move_settle}
    meas tran t_settle when v(${out_net})=$$&v_settled ${out_edge}=1
    let tset = t_settle
  else
    let tries = tries + 1
    let kstart = kstart + 1
    let tstop = tstop * 2
    if tries gt ${max_tries}
      let settled = 2
    end
  end
  destroy all
end
if settled eq 1
* measurement: the window is ${window_margin} x the coarse settling time; maximum step = window /
* ${window_steps}, at most ramp / ${ramp_steps}, times ${step_scale}
  let tstop = tset * ${window_margin}
  let tmax = tstop / ${window_steps}
  if tmax gt ${tmax_ramp}
    let tmax = ${tmax_ramp}
  end
  let tmax = tmax * ${step_scale}
  echo "@nadro window ${id} $$&tstop $$&tries"
* a bound by count: a measurement that would take more than ${max_steps} steps is not run
  let nsteps = tstop / tmax
  if nsteps gt ${max_steps}
    echo "@nadro toolong ${id} $$&nsteps"
    let settled = 3
  end
end
if settled eq 1
  tran $$&tmax $$&tstop 0 $$&tmax
  meas tran v_drv find v(${out_net}) at=0
  let v_target = v_drv + ${v_move}
  meas tran t_in when v(${rel_net})=${v_in} ${in_edge}=1
  meas tran t_out when v(${out_net})=$$&v_target ${out_edge}=1
  destroy all
end
if settled eq 2
  echo "@nadro nosettle ${id}"
end
echo "@nadro end ${id}"
