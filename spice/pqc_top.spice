* pipquietclock loop above the leaf cells

.subckt pqc_top VDD VSS IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK_OUT

* bias and reference
xbias VDD VSS EN IBIAS ir vc iota vpre pqc_bias
xrtrim VDD VSS ir tap TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 pqc_rtrim

* detector, integrator and filter
xscdet VDD VSS EN ck vc tap pqc_scdet
xota VDD VSS EN iota vc tap vctrl pqc_ota
xfilter VDD VSS EN vctrl vpre pqc_filter

* ring and output
xvco VDD VSS EN vctrl ck pqc_vco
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

.ends pqc_top
