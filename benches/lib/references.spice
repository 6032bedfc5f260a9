* Bench reference currents, each with its own output resistance
.param ith_amps=10u
iref vdd ibias 100u
rbias vdd ibias 10meg
isth ith 0 {ith_amps}
rith ith 0 10meg
