Dauro dc: operating points, dark, at the PRBS mean and at full light, for the saturation margins
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/tia_probe.spice

vlight light 0 dc 0

.control
set num_threads=1
op
echo "operating point: dark"
show all
alter vlight dc = 750u
op
echo "operating point: 750 uA"
show all
alter vlight dc = 1.5m
op
echo "operating point: 1.5 mA"
show all
.endc
.end
