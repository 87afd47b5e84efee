* clkinvkapwr_1 A rising from buf_4 into four clkinvkapwr_1, at tt_025C_1v80
* Written by hand for the stage test, which fills in the model and kit netlist paths.
* ramp 0.03 ns x 1 / (80% - 20%) = 50 ps rail to rail; step 0.5 ps; stop 50 + 50 + 2000 = 2100 ps
.lib "@MODELS@" tt
.include "@KIT_SPICE@"
.option scale=1e-6
.temp 25

vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

vin a 0 pulse(0 1.8 50p 50p 50p 10n 20n)
xbuf a vgnd vnb vpb vpwr mid sky130_fd_sc_hd__buf_4

xdut mid kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_1
cy y 0 2f
xload1 y kapwr vgnd vnb vpb vpwr y1 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xload2 y kapwr vgnd vnb vpb vpwr y2 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xload3 y kapwr vgnd vnb vpb vpwr y3 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
xload4 y kapwr vgnd vnb vpb vpwr y4 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
cy1 y1 0 1f
cy2 y2 0 1f
cy3 y3 0 1f
cy4 y4 0 1f

.control
set num_threads=1
tran 0.5p 2100p 0 0.5p
meas tran tmid when v(mid)=0.9 rise=1
meas tran ty when v(y)=0.9 fall=1
meas tran tlow when v(mid)=0.36 rise=1
meas tran thigh when v(mid)=1.44 rise=1
echo "hand $&tmid $&ty $&tlow $&thigh"
.endc
.end
