Dauro dc: operating points, dark and at the PRBS mean, for the saturation margins
.include $ROOT/benches/lib/channel.spice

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
.endc
.end
