xdut in a made-up hierarchy for the gate voltage measure
.include cells/pair.spice
.include cells/stage.spice
.include cells/logic.spice

vsupply supply 0 3.6
vsig sig 0 1.1
XDUT supply gnd sig filtered
+ fastpin pair ; the device under test
rload filtered 0 10k

.subckt dummy a b
xdut a b sig filtered fastpin pair
.ends dummy

.control
set num_threads=1
tran 1n 1u
.endc
.end
