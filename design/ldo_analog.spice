* regulator analog macro
* FB and INN are separate ports so that a loop bench can break the loop at the amplifier input;
* ldo_top joins them.
.subckt ldo_analog VIN VSS VOUT EN IBIAS VREF VTARGET FB INN CMP_EN CMP_CLK CMP_OUT HALF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31

* bias and reference soft start
Xbias VIN VSS EN IBIAS VREF VREF_SS NBIAS CMP_EN NBIAS_CMP ldo_bias

* amplifier supply
Xfilt VIN VSS VFILT ldo_supply_filter

* matched core
Xamp VFILT VSS VREF_SS INN EA_OUT NBIAS NTRACK EN ldo_error_amp
Xdrive VIN VSS EA_OUT PG EN NBIAS NTRACK ldo_gate_drive
Xpass VIN PG VOUT ldo_pass
Xcout VOUT VSS ldo_output_cap

* feedback and trim
Xladder VOUT VSS VIN FB HALF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 ldo_ladder
Xcmp VIN VSS VTARGET VOUT CMP_CLK CMP_EN NBIAS_CMP CMP_OUT ldo_comparator

* wire estimates between blocks
Cw_ea EA_OUT VSS 40f
Cw_pg PG VSS 150f
Cw_fb INN VSS 30f
Cw_ntrack NTRACK VSS 30f
Cw_vfilt VFILT VSS 60f
Cw_nbias NBIAS VSS 80f
.ends ldo_analog
