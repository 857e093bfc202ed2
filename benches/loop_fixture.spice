* pqc_top as the microcontroller sees it
* the including deck drives vdd_source, en_drive, rst_n_drive and trim0_drive to trim4_drive

* supply through its source resistance
rsupply vdd_source vdd 1
rground vss 0 0.01

* pad and board decoupling at the pin: 20 ps with the 1 ohm source, so it leaves 1 ns ripple edges intact
cvdd_pin vdd vss 20p

* bench bias current through the pin
vbias_supply bias_supply 0 1.2
ibias bias_supply ibias_pin 1u
rbias_pin ibias_pin ibias 1k
cbias_pin ibias vss 0.5p

* digital pins driven through their source resistance
ren en_drive en 1k
rrst rst_n_drive rst_n 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

xdut vdd vss ibias en rst_n trim0 trim1 trim2 trim3 trim4 clk_out ready clk_gated pqc_top

* microcontroller clock and status inputs
cload clk_out vss 100f
cready ready vss 20f
cgated clk_gated vss 20f
