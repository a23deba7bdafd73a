* sources and load of the regulator, without the regulator
.param iload=10m code=16 ripple_amp=0 vtarget=1.4 vin_dc={vdd}

* 1.8 V supply through the package and grid
Vsup vsup 0 dc {vin_dc} sin({vin_dc} {ripple_amp} 125meg)
Rsup vsup vin 0.5

* bench reference, bias current and trim target
Vref vref_src 0 dc 1.0
Rref vref_src vref 1k
Ibias vin ibias dc 2u
Rbias vin ibias 20meg
Vtarget vtarget_src 0 dc {vtarget}
Rtarget vtarget_src vtarget 1k

* clock tree load: draws iload at 1.40 V, with its decoupling
Rload vout 0 {1.4/max(iload, 1n)}
Cload vout 0 50p
