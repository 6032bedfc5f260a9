Dauro ac: photocurrent to equaliser output, dark, with the limiting amplifier and both loops closed
.include $ROOT/benches/lib/channel.spice

vlight light 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 100k 5g
wrdata ac.txt v(xdut.eqp)-v(xdut.eqn)
let gain_db = db(v(xdut.eqp) - v(xdut.eqn))
meas ac g100 find gain_db at=100meg
let edge = g100 - 3
meas ac f3 when gain_db=$&edge fall=last
meas ac gmax max gain_db from=1meg to=500meg
meas ac gmin min gain_db from=1meg to=500meg
let bw_mhz = f3 / 1e6
let flat_db = gmax - gmin
let zt100_dbohm = g100
print bw_mhz flat_db zt100_dbohm
.endc
.end
