* tone51: the function testbench with a -51 dBm tone, for the compression sweep on transistors

* -51 dBm available from 50 ohm is 1.783 mV peak EMF
.param tone_emf = 1.783m
.include function_body.spice
