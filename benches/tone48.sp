* tone48: the function testbench with a -48 dBm tone, for the compression sweep on transistors

* -48 dBm available from 50 ohm is 2.518 mV peak EMF
.param tone_emf = 2.518m
.include function_body.spice
