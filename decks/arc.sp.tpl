* OSTIC arc {{CELL}} {{FROM}} to {{TO}}, corner {{CORNER}}
* {{STEP_RULE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.option scale=1e-6 trtol={{TRTOL}}
.temp {{TEMP}}

* supplies and held side inputs
{{SOURCES}}

xcell {{PORTS}} {{CELL}}
cload {{TO}} 0 1f
vin {{FROM}} 0 pulse({{V0}} {{V1}} 0 1p 1p 1 2)

.control
set num_threads=1
{{POINTS}}
.endc
.end
