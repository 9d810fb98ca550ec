* ---- point ${id}: ${what}
echo "@nadro begin ${id}"
alter cload = ${load}
alter @vstim[pwl] = [ 0 ${v_start} ${t0} ${v_start} ${t1} ${v_end} ]
* window: ngspice's own step control, doubling the window until the output has passed
* ${v_settle} V; at most ${max_tries} doublings
let tstop = ${tstop0}
let tries = 0
let settled = 0
while settled = 0
  let tstep = tstop / ${coarse_steps}
  tran $$&tstep $$&tstop 0 $$&tstep
  let vend = v(${out_net})[length(v(${out_net})) - 1]
  if vend ${settle_op} ${v_settle}
    let settled = 1
  else
    let tries = tries + 1
    let tstop = tstop * 2
    if tries gt ${max_tries}
      let settled = 2
    end
  end
  destroy all
end
if settled eq 1
* measurement: maximum step = window / ${window_steps}, at most ramp / ${ramp_steps}, times ${step_scale}
  let tmax = tstop / ${window_steps}
  if tmax gt ${tmax_ramp}
    let tmax = ${tmax_ramp}
  end
  let tmax = tmax * ${step_scale}
  echo "@nadro window ${id} $$&tstop $$&tries"
  tran $$&tmax $$&tstop 0 $$&tmax
  meas tran t_in when v(${rel_net})=${v_in} ${in_edge}=1
  meas tran t_out when v(${out_net})=${v_out} ${out_edge}=1
  meas tran t_lo when v(${out_net})=${v_lo} ${out_edge}=1
  meas tran t_hi when v(${out_net})=${v_hi} ${out_edge}=1
  destroy all
else
  echo "@nadro nosettle ${id}"
end
echo "@nadro end ${id}"
