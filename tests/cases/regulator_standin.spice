* stand-in for the regulator in the bench tests, on the fixture's nodes
* VOUT = 1.4 V + 2 mV/V (VIN - 1.8 V) behind 0.3 Ohm, plus 0.1 of VIN's departure from its 5 us average
Bsense sense 0 v = v(vin)
Rslow sense slow 5k
Cslow slow 0 1n
Bout source 0 v = 1.4 + 2e-3*(v(vin) - 1.8) + 0.1*(v(vin) - v(slow))
Rout source vout 0.3
