* tone45: the function testbench with a -45 dBm tone, for the compression record

* -45 dBm available from 50 ohm is 3.557 mV peak EMF
.param tone_emf = 3.557m
.include function_body.spice
