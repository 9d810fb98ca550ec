* nadro delay deck: ${title}
* template: nadro/spice/decks/delay.sp (the circuit); one block of decks/delay_point.sp per point
.option scale=1e-6
.include "${models}"
${netlist}
.temp ${temp}
* supplies and the side inputs that sensitise the arc
${sources}
* the input under test: a linear ramp, altered per point
vstim ${rel_net} 0 pwl(0 ${v_start} ${t0} ${v_start} ${t1} ${v_end})
${instance}
${load_element}
.control
set num_threads=1
save v(${rel_net}) v(${out_net})
${points}
echo "@nadro done"
.endc
.end
