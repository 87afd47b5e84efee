* OSTIC path playback of {{DESIGN}}, corner {{CORNER}}
.lib "{{MODELS}}" {{SECTION}}
{{INCLUDES}}
.option scale=1e-6
.temp {{TEMP}}

* supplies
{{SUPPLIES}}

* cells of the mapped netlist
{{INSTANCES}}

* lumped wires from the SPEF, and output loads
{{CAPACITORS}}

* inputs, each run sets its own
{{INPUTS}}

.control
set num_threads=1
{{RUNS}}
.endc
.end
