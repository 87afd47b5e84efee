* clkinvkapwr_1 pin A at tt_025C_1v80, into 0.5 fF: input charge to the far slew threshold at
* a 23.0506 ps slew, and to the delay threshold at a 282.311 ps slew.
* Written for the pin capacitance test, which fills in the model and netlist paths.
* ramp 23.0506 ps / 0.6 = 38.4177 ps from 20 ps: the far threshold (80% rising, 20% falling)
* is crossed at 20 + 0.8 x 38.4177 = 50.7341 ps; fixed step 0.02 ps
* ramp 282.311 ps / 0.6 = 470.518 ps from 20 ps: the delay threshold (50% either way) is
* crossed at 20 + 0.5 x 470.518 = 255.259 ps; fixed step 0.05 ps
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
echo "hand far_rise $&qrise"
alter @vin[pulse] = [ 1.8 0 20p 38.4177p 38.4177p 2400p 6000p ]
tran 0.02p 400p 0 0.02p
meas tran qfall integ i(vin) from=0 to=50.7341p
echo "hand far_fall $&qfall"
alter @vin[pulse] = [ 0 1.8 20p 470.518p 470.518p 24000p 60000p ]
tran 0.05p 400p 0 0.05p
meas tran qrise integ i(vin) from=0 to=255.259p
echo "hand delay_rise $&qrise"
alter @vin[pulse] = [ 1.8 0 20p 470.518p 470.518p 24000p 60000p ]
tran 0.05p 400p 0 0.05p
meas tran qfall integ i(vin) from=0 to=255.259p
echo "hand delay_fall $&qfall"
.endc
.end
