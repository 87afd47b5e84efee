meas tran tmid{{N}} when v({{NODE}})={{VMID}} {{NODE_EDGE}}=1
meas tran tmidlow{{N}} when v({{NODE}})={{VMIDLOW}} {{NODE_EDGE}}=1
meas tran tmidhigh{{N}} when v({{NODE}})={{VMIDHIGH}} {{NODE_EDGE}}=1
