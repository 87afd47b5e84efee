* clkinvkapwr_1 pin A: charge to the far slew threshold, 23.05 ps input slew into 0.5 fF at tt_025C_1v80
* Written by hand for the pin capacitance test, which fills in the model and netlist paths.
* ramp 23.0506 ps / 0.6 = 38.4177 ps from 20 ps; the far threshold (80% rising, 20% falling)
* is crossed at 20 + 0.8 x 38.4177 = 50.7341 ps; fixed step 0.02 ps
.lib "@MODELS@" tt
.include "@NETLIST@"
.option scale=1e-6
.temp 25

vkapwr KAPWR 0 1.8
vvgnd VGND 0 0
vvnb VNB 0 0
vvpb VPB 0 1.8
vvpwr VPWR 0 1.8

xcell A KAPWR VGND VNB VPB VPWR Y sky130_fd_sc_hd__lpflow_clkinvkapwr_1
cload Y 0 0.5f
vin A 0 pulse(0 1.8 20p 38.4177p 38.4177p 2400p 6000p)

.control
set num_threads=1
tran 0.02p 400p 0 0.02p
meas tran qrise integ i(vin) from=0 to=50.7341p
echo "hand rise $&qrise"
alter @vin[pulse] = [ 1.8 0 20p 38.4177p 38.4177p 2400p 6000p ]
tran 0.02p 400p 0 0.02p
meas tran qfall integ i(vin) from=0 to=50.7341p
echo "hand fall $&qfall"
.endc
.end
