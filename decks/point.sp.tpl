* point {{N}}: input {{TIN}} s, load {{LOAD}} F
alter cload {{LOAD}}
alter @vin[pulse] = [ {{V0}} {{V1}} {{START}} {{RAMP}} {{RAMP}} {{WIDTH}} {{PERIOD}} ]
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran tin{{N}} when v({{FROM}})={{VIN}} {{IN_EDGE}}=1
meas tran tout{{N}} when v({{TO}})={{VOUT}} {{OUT_EDGE}}=1
meas tran tlow{{N}} when v({{TO}})={{VLOW}} {{OUT_EDGE}}=1
meas tran thigh{{N}} when v({{TO}})={{VHIGH}} {{OUT_EDGE}}=1
meas tran qin{{N}} integ i(vin) from=0 to={{STOP}}
meas tran qfar{{N}} integ i(vin) from=0 to={{REACH_FAR}}
meas tran qhalf{{N}} integ i(vin) from=0 to={{REACH_DELAY}}
echo "ostic point {{N}} $&tin{{N}} $&tout{{N}} $&tlow{{N}} $&thigh{{N}} $&qin{{N}} $&qfar{{N}} $&qhalf{{N}}"
destroy all
