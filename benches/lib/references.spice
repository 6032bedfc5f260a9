* Bench reference currents, each with its own output resistance
.param ith_amps=10u ith_at=1 ith_step=0 ith_edge=1n
iref vdd ibias 100u
rbias vdd ibias 10meg
* a step of the threshold only where a stimulus sets ith_at and ith_step
isth ith 0 dc {ith_amps} pwl(0 {ith_amps} {ith_at} {ith_amps} {ith_at + ith_edge} {ith_amps + ith_step})
rith ith 0 10meg
