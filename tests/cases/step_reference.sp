* clkinvkapwr_2 A to Y, Y falling: 100 ps input slew into 5 fF at tt_025C_1v80, at the reference step
* Written by hand for the step test, which fills in the model and netlist paths.
* ramp 100 ps / 0.6 = 166.667 ps; guessed edge 10k x (5 fF + 2 x 2 fF) / 2 = 45 ps
* step sqrt(166.667 ps x 45 ps) / 1000 = 0.0866025 ps; stop 20 + 166.667 + 20 x 45 + 200 = 1286.67 ps
.lib "@MODELS@" tt
.include "@NETLIST@"
.option scale=1e-6
.temp 25

vkapwr KAPWR 0 1.8
vvgnd VGND 0 0
vvnb VNB 0 0
vvpb VPB 0 1.8
vvpwr VPWR 0 1.8

xcell A KAPWR VGND VNB VPB VPWR Y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
cload Y 0 5f
vin A 0 pulse(0 1.8 20p 166.667p 166.667p 5146.68p 12866.7p)

.control
set num_threads=1
tran 0.0866025p 1286.67p 0 0.0866025p
meas tran tin when v(A)=0.9 rise=1
meas tran tout when v(Y)=0.9 fall=1
meas tran tlow when v(Y)=0.36 fall=1
meas tran thigh when v(Y)=1.44 fall=1
meas tran qin integ i(vin) from=0 to=1286.67p
echo "hand $&tin $&tout $&tlow $&thigh $&qin"
.endc
.end
