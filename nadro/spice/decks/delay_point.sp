* ---- point ${id}: ${what}
echo "@nadro begin ${id}"
alter cload = ${load}
alter @vstim[pwl] = [ 0 ${v_start} ${t0} ${v_start} ${t1} ${v_end} ]
* window search: coarse transients (window / ${coarse_steps} steps) with ngspice's own step control,
* the window doubling from ${tstop0} s x 2^k until the output has passed ${v_settle} V (at most
* ${max_tries} doublings).  k starts at the k of the previous point of the same input slew (a
* larger load settles no sooner), or at 0 on a new slew (row_start = ${row_start}).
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
let tspan = 0
while settled = 0
  let tstep = tstop / ${coarse_steps}
  tran $$&tstep $$&tstop 0 $$&tstep
  let vend = v(${out_net})[length(v(${out_net})) - 1]
  if vend ${settle_op} ${v_settle}
    let settled = 1
    meas tran t_settle when v(${out_net})=${v_settle} ${out_edge}=1
    meas tran c_lo when v(${out_net})=${v_lo} ${out_edge}=1
    meas tran c_hi when v(${out_net})=${v_hi} ${out_edge}=1
    let tset = t_settle
    let tspan = abs(c_hi - c_lo)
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
* ${window_steps}, at most ramp / ${ramp_steps} and the coarse run's output slew span / ${span_steps},
* times ${step_scale}
  let tstop = tset * ${window_margin}
  let tmax = tstop / ${window_steps}
  if tmax gt ${tmax_ramp}
    let tmax = ${tmax_ramp}
  end
  let tspanmax = tspan / ${span_steps}
  if tmax gt tspanmax
    let tmax = tspanmax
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
  meas tran t_in when v(${rel_net})=${v_in} ${in_edge}=1
  meas tran t_out when v(${out_net})=${v_out} ${out_edge}=1
  meas tran t_lo when v(${out_net})=${v_lo} ${out_edge}=1
  meas tran t_hi when v(${out_net})=${v_hi} ${out_edge}=1
  destroy all
end
if settled eq 2
  echo "@nadro nosettle ${id}"
end
echo "@nadro end ${id}"
