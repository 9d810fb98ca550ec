* nadro correlate: ${title}
* OpenSTA write_path_spice deck of path ${index}, prepared by nadro for ngspice (specification,
* section 8): the ${corner} models (nadro.spice.models), .temp at the library's nom_temperature,
* every instance's VPWR and VPB at its local supply, VGND and VNB at 0 V, side inputs at 0 V or
* the instance's local supply, the input ramp swinging to the local supply of the gate it drives.
.option scale=1e-6
.include "${models}"
.include "${cells}"
.include "${subckts}"
.temp ${temperature}

${body}
${load}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
run
echo "@nadro begin ${point}"
${measures}
echo "@nadro end ${point}"
echo "@nadro done"
.endc
.end
