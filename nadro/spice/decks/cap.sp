* nadro capacitance deck: ${title}
* template: nadro/spice/decks/cap.sp (nadro/char/capacitance.py fills it).  One edge of one input
* pin: the charge that the ideal source vin delivers from the edge's start (t0 = ${t0} s) to each
* checkpoint t0 + ramp * 2^k, k = 0 .. ${doublings}; with the output ${mode}.
.option scale=1e-6
.include "${models}"
${netlist}
.temp ${temp}
* supplies and side inputs (${side})
${sources}
* the input under test: a linear ramp from ${v_start} V to ${v_end} V over ${ramp} s, with a
* breakpoint every ramp / ${edge_points} on the edge and on a geometric grid (ratio ${growth})
* after it, so that the step grows with the time since the edge
vin ${pin} 0 pwl(${pwl})
${instance}
cload ${out_net} 0 ${load}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
let k = 0
let d = ${ramp}
while k le ${doublings}
  let tto = ${t0} + d
  echo "@nadro begin c$$&k"
  meas tran q integ i(vin) from=${t0} to=$$&tto
  meas tran vout find v(${out_net}) at=$$&tto
  print tto q vout
  echo "@nadro end c$$&k"
  let k = k + 1
  let d = d * 2
end
echo "@nadro done"
.endc
.end
