pipquietclock locked loop from a power-up with EN high at code 15
.include $ROOT/spice/pqc_top.spice
.include $ROOT/benches/loop_fixture.spice
.model pqc_ctrl_logic d_cosim simulation="$ROOT/build/cosim/pqc_ctrl.so" delay=100p

vsupply vdd_source 0 {vdd}
ven en_drive 0 {vdd}
vrst rst_n_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})

* code 15 (01111)
vtrim0 trim0_drive 0 {vdd}
vtrim1 trim1_drive 0 {vdd}
vtrim2 trim2_drive 0 {vdd}
vtrim3 trim3_drive 0 {vdd}
vtrim4 trim4_drive 0 0

* the loop runs' first attempt (HALF_GEAR in pipquietclock/loop.py) with its step limit given, since
* signoff reads a stall as a failed run even when a later attempt in the same deck completes
.options reltol=1e-4 gmin=1e-11 abstol=1e-9 vntol=1e-5 method=gear
.tran 0.5n 10u 0 0.5n

.control
set num_threads=1
save v(clk_out) i(vsupply)
run
meas tran supply_current avg i(vsupply) from=8u to=10u
let idd_ua = -supply_current * 1e6
echo "idd_ua = $&idd_ua"
wrdata clk_out.txt v(clk_out)
.endc
.end
