* matched core: amplifier, supply filter, gate drive, pass device, light-load bleed and output capacitor
* One cell, because the 200:1 mirror (diode, replica, pass units) and the amplifier's pair are matched
* across these blocks in one layout. VOUT is the output pin, where the ladder senses.
.subckt ldo_core VIN VSS VOUT EN NBIAS VREF_SS INN NTEMP
Xfilt VIN VSS VFILT ldo_supply_filter
Xamp VFILT VSS VREF_SS INN EA_OUT NBIAS NTRACK EN NTEMP ldo_error_amp
Xdrive VIN VSS EA_OUT PG EN NBIAS NTRACK ldo_gate_drive
Xpass VIN PG VOUT ldo_pass
Xbleed VIN VSS VOUT PG EN NBIAS ldo_bleed
Xcout VOUT VSS ldo_output_cap
.ends
