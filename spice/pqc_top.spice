* pipquietclock loop above the leaf cells
* the including deck names the control logic's library in .model pqc_ctrl_logic d_cosim

.subckt pqc_top VDD VSS IBIAS EN RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK_OUT READY CLK_GATED

* control logic on the clock it gates, cosimulated; the bridges default to a 1 ns delay, so each is given
.model pqc_to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model pqc_to_analog dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
aadc [CLK_OUT RST_N EN] [clk_d rst_n_d en_d] pqc_to_logic
alogic [clk_d rst_n_d en_d] [run_d ready_d gated_d] pqc_ctrl_logic
adac [run_d ready_d gated_d] [run_req READY CLK_GATED] pqc_to_analog

* run-enable, restored to the full rail once for every cell
* the long pmos keeps the first stage quiet while the logic's level sits below VDD during supply steps
xmenp run_enb run_req VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmenn run_enb run_req VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmerp run_en run_enb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmern run_en run_enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias and reference
xbias VDD VSS run_en run_enb IBIAS ir vc iota vpre pqc_bias
xrtrim VDD VSS ir tap TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 pqc_rtrim

* detector, integrator and filter on the detector's phases
xscdet VDD VSS run_en run_enb ck vc tap ph1 ph2 pqc_scdet
xota VDD VSS run_en run_enb iota vc tap vctrl pqc_ota
xfilter VDD VSS run_en run_enb vctrl vpre ph1 ph2 pqc_filter

* ring and output
xvco VDD VSS run_en vctrl ck pqc_vco
xbuf VDD VSS ck CLK_OUT pqc_buf

* estimated wire loads between the cells
* ck crosses the block to the detector and the buffer, the mirror outputs run to the string and the detector
xwire_ck ck VSS cparasitic c=25f
xwire_tap tap VSS cparasitic c=15f
xwire_vc vc VSS cparasitic c=20f
xwire_ir ir VSS cparasitic c=10f
xwire_vpre vpre VSS cparasitic c=15f
xwire_iota iota VSS cparasitic c=10f
xwire_clk_out CLK_OUT VSS cparasitic c=10f
* run-enable reaches every cell
xwire_run_en run_en VSS cparasitic c=30f
xwire_run_enb run_enb VSS cparasitic c=20f

.ends pqc_top
