* CPU TIME
.control
shell sh $ROOT/benches/cpu.sh
.endc
