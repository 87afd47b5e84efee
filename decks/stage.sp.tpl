* OSTIC stage {{CELL}} {{PIN}} to {{OUT}}, {{DRIVER}} input {{DRIVER_EDGE}}, corner {{CORNER}}
* maximum time step {{STEP}} s, fixed for every stage
.lib "{{MODELS}}" {{SECTION}}
.include "{{DRIVER_NETLIST}}"
.include "{{CELL_NETLIST}}"
.option scale=1e-6
.temp {{TEMP}}

* supplies and held side inputs
{{SUPPLIES}}

* kit driver on its ideal ramp
vsource driver_in 0 pulse({{V0}} {{V1}} {{BEGIN}} {{RAMP}} {{RAMP}} {{WIDTH}} {{PERIOD}})
xdriver {{DRIVER_PORTS}} {{DRIVER}}
{{DRIVER_LOAD}}

* cell under test, its port load and its receivers
xcell {{CELL_PORTS}} {{CELL}}
cport stage_out 0 {{PORT_LOAD}}
{{RECEIVERS}}

.control
set num_threads=1
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran tin when v(stage_in)={{VIN}} {{IN_EDGE}}=1
meas tran tlow when v(stage_in)={{VLOW}} {{IN_EDGE}}=1
meas tran thigh when v(stage_in)={{VHIGH}} {{IN_EDGE}}=1
meas tran tout when v(stage_out)={{VOUT}} {{OUT_EDGE}}=1
echo "ostic stage {{N}} $&tin $&tlow $&thigh $&tout"
.endc
.end
