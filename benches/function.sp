* function: whole LNA from power-up with a -60 dBm tone at 5.25 GHz, beside its AC gain

* -60 dBm available from 50 ohm is 0.6325 mV peak EMF
.param tone_emf = 0.6325m
.include function_body.spice
