* tone42: the function testbench with a -42 dBm tone, for the compression sweep on transistors

* -42 dBm available from 50 ohm is 5.024 mV peak EMF
.param tone_emf = 5.024m
.include function_body.spice
