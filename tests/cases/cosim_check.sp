pqc_ctrl through d_cosim, EN falling in a high phase of the clock after READY

* run from the project root after make cosim, since d_cosim opens the library by this path
.model pqc_ctrl_logic d_cosim simulation="build/cosim/pqc_ctrl.so" delay=100p

* the XSPICE bridges default to a 1 ns delay, so every delay and edge is given here
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

* 16 MHz clock, reset released at 0.5 us, EN high from 1.01 us to 18.01 us
vclk clk_a 0 pulse(0 1.2 0 100p 100p 31.15n 62.5n)
vrst rst_a 0 pwl(0 0 0.5u 0 0.5001u 1.2)
ven en_a 0 pwl(0 0 1.01u 0 1.0101u 1.2 18.01u 1.2 18.0101u 0)

aadc [clk_a rst_a en_a] [clk rst_n en] to_logic
alogic [clk rst_n en] [run_en ready clk_gated] pqc_ctrl_logic
adac [run_en ready clk_gated] [run_en_a ready_a gated_a] to_analog

.control
set num_threads=1
tran 1n 19u 0 1n

meas tran ready_rise when v(ready_a)=0.6 rise=1
meas tran en_fall when v(en_a)=0.6 fall=1
meas tran ready_fall when v(ready_a)=0.6 fall=1
meas tran gated_last_rise when v(gated_a)=0.6 rise=last
meas tran gated_last_fall when v(gated_a)=0.6 fall=last
meas tran run_en_fall when v(run_en_a)=0.6 fall=1

let ready_rise_us = ready_rise * 1e6
let gated_last_pulse_ns = (gated_last_fall - gated_last_rise) * 1e9
let run_en_after_gate_ns = (run_en_fall - gated_last_fall) * 1e9
let stop_order = (en_fall lt ready_fall) and (ready_fall lt gated_last_fall) and (gated_last_fall lt run_en_fall)
echo "ready_rise_us = $&ready_rise_us"
echo "gated_last_pulse_ns = $&gated_last_pulse_ns"
echo "run_en_after_gate_ns = $&run_en_after_gate_ns"
echo "stop_order = $&stop_order"
.endc

.end
