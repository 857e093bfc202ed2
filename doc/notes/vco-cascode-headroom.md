# Rail source headroom at the top of the range

With a 12.7 kOhm bias resistor in the self-biased cascode and both cascodes in the vdd well, the VCO reached only 32 MHz at tt with vctrl = vdd - 0.3 V. The resistor's drop grows with the input current, so the cascode gate fell and the output cascode left saturation as the rail rose. The cascodes now sit in wells tied to their own sources, so their vsg matches the main devices and a small drop suffices. The resistor is about 3.5 kOhm, the main devices are wider and the ring devices were doubled to lower the rail. The top of the range rose to 44.6 MHz at tt.
